import re
import shutil
import subprocess


def test_sequencer_smoke(root, tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    image = tmp_path / "smoke.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "rtl/calboost_sequencer.sv",
                            "tb/calboost_sequencer_smoke.sv"], cwd=root, capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=root, capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0, ran.stderr
    tally = re.search(r"(\d+) passed, (\d+) failed", ran.stdout)
    assert tally, ran.stdout[-2000:]
    assert int(tally[1]) > 0 and int(tally[2]) == 0, ran.stdout[-2000:]
