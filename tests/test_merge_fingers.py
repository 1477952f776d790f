from pathlib import Path

import pytest

from brasar.merge_fingers import NetlistError, main, merge

CASES = Path(__file__).parent / "cases"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def parameters(fields):
    return dict(item.split("=") for item in fields[6:])


def test_fingers_in_both_orders_become_one_device():
    merged, fingers, count = merge((CASES / "merge_fingers_pair.spice").read_text())
    assert (fingers, count) == (6, 4)
    nfet = devices(merged)["X0"]
    assert nfet[1:6] == ["vin", "trk", "b9", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    values = parameters(nfet)
    assert values["m"] == values["mult"] == "3"
    assert float(values["w"]) == 0.75 and float(values["l"]) == 0.35

    # X1 is drawn from b9 to vin, so its ad belongs to vin's side as the first finger's as
    assert float(values["ad"]) == pytest.approx((0.2 + 0.4 + 0.3) / 3)
    assert float(values["as"]) == pytest.approx((0.3 + 0.1 + 0.2) / 3)
    assert float(values["pd"]) == pytest.approx((2 + 4 + 3) / 3)
    assert float(values["ps"]) == pytest.approx((3 + 1 + 2) / 3)


def test_other_widths_and_bits_stay_apart():
    merged, _, _ = merge((CASES / "merge_fingers_pair.spice").read_text())
    found = devices(merged)
    assert "m=" not in " ".join(found["X3"]) and "m=" not in " ".join(found["X4"])
    assert float(parameters(found["X5"])["w"]) == 1.12


def test_capacitors_are_kept_as_written():
    merged, _, _ = merge((CASES / "merge_fingers_pair.spice").read_text())
    assert "X6 b9 vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5" in merged
    assert "Cw0 trk b9 1.5e-17" in merged and "Cw1 b9 vss 2.25e-16" in merged
    assert merged.splitlines()[1] == ".subckt merge_pair vin b9 b0 trk trkb vdd vss"
    assert merged.rstrip().endswith(".ends merge_pair")


def test_fingers_in_either_order_give_the_same_device():
    text = (CASES / "merge_fingers_pair.spice").read_text()
    lines = text.splitlines()
    reordered = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:])
    first, second = merge(text)[0], merge(reordered)[0]
    assert float(parameters(devices(first)["X0"])["ad"]) == pytest.approx(
        float(parameters(devices(second)["X1"])["as"]))
    assert parameters(devices(second)["X1"])["m"] == "3"


def test_resistors_are_kept_as_written():
    text = (".subckt a vref vcm vss_sw vss g\n"
            "X0 vref g vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.6 as=1.6 pd=8.4 ps=8.4\n"
            "X1 vref vcm vss sky130_fd_pr__res_high_po_1p41 l=16.9\n"
            "X2 vcm g vref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.6 as=1.6 pd=8.4 ps=8.4\n"
            "X3 vcm vss_sw vss sky130_fd_pr__res_high_po w=1.41 l=16.9\n"
            ".ends a\n")
    merged, fingers, count = merge(text)
    assert (fingers, count) == (2, 1)
    assert "X1 vref vcm vss sky130_fd_pr__res_high_po_1p41 l=16.9" in merged
    assert "X3 vcm vss_sw vss sky130_fd_pr__res_high_po w=1.41 l=16.9" in merged
    assert parameters(devices(merged)["X0"])["m"] == "2"


@pytest.mark.parametrize("text, message", [
    ("", "exactly one"),
    (".subckt a x y\nX0 x y sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends a\n", "cannot read"),
    (".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 l=0.15\n.ends a\n", "without w"),
    (".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1e l=0.15\n.ends a\n", "not a number"),
    (".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n.ends a\n", "m or mult"),
    (".subckt a d g s b\nQ0 d g s npn\n.ends a\n", "cannot read"),
    (".subckt a p n b\nX0 p n sky130_fd_pr__res_high_po_1p41 l=16.9\n.ends a\n", "cannot read"),
    (".subckt a p n b\nX0 p n b sky130_fd_pr__res_high_po_1p41 l=16.9u\n.ends a\n", "not a number"),
    (".subckt a p n b\nX0 p n b sky130_fd_pr__res_high_po_1p41 l=16.9 mult\n.ends a\n", "cannot read"),
    (".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "exactly one"),
])
def test_netlists_it_cannot_read_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        merge(text)


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
    assert "absent.spice" in capsys.readouterr().err
