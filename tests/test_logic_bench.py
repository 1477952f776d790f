import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_logic_bench_on_the_model(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    image = tmp_path / "logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-o", image, ROOT / "rtl/sar_ctrl.sv",
                    ROOT / "model/brasar_model.sv", ROOT / "benches/logic_tb.sv"], check=True)
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=300, check=True)
    print(run.stdout)
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", run.stdout))
    assert {"conversions", "checks", "failures", "unknown_outputs"} <= figures.keys()
    assert int(figures["failures"]) == 0
    assert int(figures["unknown_outputs"]) == 0
    assert int(figures["conversions"]) > 1024
