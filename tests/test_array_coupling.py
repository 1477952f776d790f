import pytest

from brasar.array_coupling import NetlistError, main, measure

UNITS = "\n".join(
    f"X{index} top {bit} sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5 m={count}"
    for index, (bit, count) in enumerate([("b9", 512), ("b8", 256), ("b7", 128), ("b6", 64), ("b5", 32), ("b4", 16),
                                          ("b3", 8), ("b2", 4), ("b1", 2), ("b0", 1), ("bd", 1)]))

# Top couples 3 fF to b9, 1.5 fF to b8 in two pieces and 0.25 fF to b0, so the side holds
# 1024 units of 5 fF and 4.75 fF of coupling, and the midscale error is 1.25 fF over that
# total's 1024th.
ARRAY = f"""* array, extracted by Magic
.subckt array top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bd vss
{UNITS}
X11 vss vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
Cw0 top b9 3e-15
Cw1 b8 top 1e-15
Cw2 top b8 0.5f
Cw3 b0 top 2.5e-16
Cw4 b9 vss 4e-14
Cw5 b8 b9 2e-15
Cw6 top vss 1e-13
.ends array
"""
EXPECTED_LSB = 1.25 / ((1024 * 5.0 + 4.75) / 1024)


def test_known_array():
    rows, unit, error = measure(ARRAY, mim_ff=5.0)
    assert rows["b9"] == pytest.approx((3.0, 3.0 / 512, 512))
    assert rows["b8"] == pytest.approx((1.5, 1.5 / 256, 256))
    assert rows["b0"] == pytest.approx((0.25, 0.25, 1))
    assert rows["b7"][0] == 0 and rows["bd"][0] == 0
    assert unit == pytest.approx(5.0 + 4.75 / 1024)
    assert error == pytest.approx(EXPECTED_LSB, rel=1e-9)


def test_nets_in_either_order():
    swapped = []
    for line in ARRAY.splitlines():
        fields = line.split()
        if line.startswith("Cw"):
            fields[1], fields[2] = fields[2], fields[1]
        swapped.append(" ".join(fields))
    assert measure("\n".join(swapped), mim_ff=5.0)[2] == pytest.approx(EXPECTED_LSB, rel=1e-9)


@pytest.mark.parametrize("edit, message", [
    (("Cw3 b0 top 2.5e-16", "Cw3 b0 top 2.5e-1x"), "not a number"),
    (("X9 top b0", "X9 top b9"), "no MIM unit from top to b0"),
    (("m=256", "m=255"), "1023 units"),
    ((".ends array", ""), "exactly one"),
    (("Cw4 b9 vss 4e-14", "Q0 b9 vss top npn"), "cannot read"),
])
def test_garbled_netlist_fails(edit, message):
    with pytest.raises(NetlistError, match=message):
        measure(ARRAY.replace(*edit))


def test_command(tmp_path, capsys):
    netlist = tmp_path / "array.spice"
    netlist.write_text(ARRAY)
    assert main([str(netlist), "--mim-ff", "5"]) == 0
    assert f"midscale_error_lsb = {EXPECTED_LSB:+.5f}" in capsys.readouterr().out


def test_command_fails_on_missing_or_empty_netlist(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice")]) == 1
    assert "absent.spice" in capsys.readouterr().err
    (tmp_path / "empty.spice").write_text("")
    assert main([str(tmp_path / "empty.spice")]) == 1
