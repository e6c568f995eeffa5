import os
import re
import shutil
import subprocess
import sys

import pytest

import logic

FIGURE = re.compile(r"^(\w+) = (\d+)$", re.M)


@pytest.fixture(autouse=True)
def icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"


def run_logic(root, *options, folder=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "python/logic.py", *map(str, options)], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=600)


def figures(stdout):
    return {name: int(value) for name, value in FIGURE.findall(stdout)}


def stand_in(folder, name, body, declarations=""):
    """A bench file whose module is named as the file, with the given statements in its initial block."""
    path = folder / f"{name}.sv"
    path.write_text(f"`timescale 1ns / 1ps\nmodule {name};\n{declarations}\n"
                    f"    initial begin\n{body}\n    end\nendmodule\n")
    return path


def test_clean_rtl(root, tmp_path):
    done = run_logic(root, folder=tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found.keys() == {"failures", "unknown_outputs", "checks"}, done.stdout
    assert found["failures"] == 0 and found["unknown_outputs"] == 0 and found["checks"] > 0, done.stdout
    assert (tmp_path / "calboost_sequencer_tb.log").is_file()


def test_clean_rtl_without_run_folder(root):
    done = run_logic(root)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["failures"] == 0


def test_sync_stages_not_subtracted(root, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(root / "rtl", copy / "rtl")
    patched = subprocess.run(["patch", "-p1", "-i", str(root / "tests/faults/sequencer_sync_not_subtracted.patch")],
                             cwd=copy, capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    done = run_logic(root, "--rtl", copy / "rtl/calboost_sequencer.sv", folder=tmp_path / "run")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["failures"] > 0 and found["checks"] > 0, done.stdout
    assert found["unknown_outputs"] == 0, done.stdout


@pytest.mark.parametrize("body, reason", [
    ('$display("checks = 3");\n$finish;', "0 failures figures"),
    ('$display("failures = 0");\n$display("failures = 0");\n$display("checks = 3");\n$finish;', "2 failures figures"),
    ('$display("failures = O");\n$display("checks = 3");\n$finish;', "garbled"),
    ('$display("failures = 0.5");\n$display("checks = 3");\n$finish;', "garbled"),
    ('$display("failures = 0");\n$display("checks = 3");\n$display("passes = 3");\n$finish;', "garbled"),
    ('$display("FAIL bench: stand-in");\n$display("failures = 0");\n$display("checks = 3");\n$finish;',
     "1 FAIL lines against 0 failures"),
    ('$display("failures = 0");\n$display("checks = 0");\n$finish;', "no check ran"),
    ('$display("failures = 0");\n$display("checks = 3");\n$fatal(1, "stand-in crash");', "exited with code"),
])
def test_unreadable_bench_fails(root, tmp_path, body, reason):
    done = run_logic(root, "--bench", stand_in(tmp_path, "stand_in", body))
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert reason in done.stderr


def test_compiler_warning_fails(root, tmp_path):
    bench = stand_in(tmp_path, "stand_in", '$display("failures = 0");\n$display("checks = 3");\n$finish;',
                     declarations="assign implicit_net = 1'b1;")
    done = run_logic(root, "--bench", bench)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "warning: implicit definition" in done.stderr


def test_unreadable_reset_bench_fails(root, tmp_path):
    body = '$display("unknown_outputs = 0");\n$display("unknown_outputs = 1");\n$finish;'
    bench = stand_in(tmp_path, "stand_in_reset", body)
    done = run_logic(root, "--reset-bench", bench)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "2 unknown_outputs figures" in done.stderr


def test_missing_bench_fails(root, tmp_path):
    done = run_logic(root, "--bench", tmp_path / "absent.sv")
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "no such file" in done.stderr


def test_hanging_bench_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "HANG_GUARD_SECONDS", 2)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    bench = tmp_path / "stand_in_hang.sv"
    bench.write_text("`timescale 1ns / 1ps\nmodule stand_in_hang;\n"
                     "    logic tick = 1'b0;\n    always #1 tick = !tick;\nendmodule\n")
    with pytest.raises(SystemExit) as stopped:
        logic.main(["--bench", str(bench)])
    assert "did not end within 2 s" in str(stopped.value.code)
    assert "=" not in capsys.readouterr().out
