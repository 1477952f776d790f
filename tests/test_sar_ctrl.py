import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_controller_bench_in_icarus(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    image = tmp_path / "sar_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sar_ctrl_tb", "-o", image,
                    ROOT / "rtl/sar_ctrl.sv", ROOT / "tests/rtl/sar_ctrl_tb.sv"], check=True)
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=120)
    print(run.stdout)
    summary = re.search(r"(?m)^(\d+) passed, (\d+) failed$", run.stdout)
    assert summary, "the bench printed no summary"
    assert int(summary[2]) == 0 and int(summary[1]) > 100
