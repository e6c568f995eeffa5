import subprocess
import sys

import pytest

from detector_mismatch import main

MEASURES = """pg_off_v            =  8.066400e-08 at=  3.200000e-09
threshold_v         =  {value}
falling_v           =  2.441800e+00
"""

STALL = """No. of Data Rows : 1159
doAnalyses: TRAN:  Timestep too small; time = 1.1032e-05, timestep = 1.25e-20: trouble with node "vref"


run simulation(s) aborted
"""

MET = "row pgood_threshold, met on the schematic: 2.53 V (at least 2.4, at most 2.6) at tt, 3sigma of 3 samples; 2 values from 2.47 to 2.53\n"
NOT_MEASURED = "row pgood_threshold, not measured: 1 of 3 runs gave no value: at tt sample 2\n"
CLOSING = "Not a sign-off. Schematic of calboost_detector; runs in build/x/spec\n"


def values_csv(low, high):
    return ("row,where,value,unit,netlist\n"
            f'pgood_threshold,"tt, 3sigma of 3 samples",{low},V,schematic\n'
            f'pgood_threshold,"tt, 3sigma of 3 samples",{high},V,schematic\n')


def make_run(tmp_path, thresholds, row_line=MET, band=(2.47, 2.53)):
    """A run folder at tt with one sample a threshold; None stands for a sample that stalled."""
    folder = tmp_path / "tt"
    for number, value in enumerate(thresholds, start=1):
        sample = folder / "spec" / "detector" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(STALL if value is None else MEASURES.format(value=value))
    (folder / "spec" / "values.csv").write_text(values_csv(*band) if band else "row,where,value,unit,netlist\n")
    (tmp_path / "tt.log").write_text("detector tt mismatch: threshold_v=2.49..2.51\n" + row_line + CLOSING)
    return folder


def record(folder, samples=3):
    document = folder.parent / "record.md"
    status = main(["--to", str(document), "--samples", str(samples),
                   "--run", "tt", str(folder), "signoff sim signoff/calboost.toml detector --corner tt"])
    return status, document.read_text()


def test_known_spread(tmp_path):
    status, text = record(make_run(tmp_path, ["2.49", "2.50", "2.51"]))
    assert status == 0
    assert "| tt | 3 of 3 | 2.5000 | 10.00 | 2.4700 | 2.5300 | 2.4900 (1) | 2.5100 (3) | met on the schematic |" in text
    assert "`signoff sim signoff/calboost.toml detector --corner tt`" in text
    assert "Every sample of every readable run gave a threshold." in text


def test_extremes_in_either_order(tmp_path):
    status, text = record(make_run(tmp_path, ["2.51", "2.50", "2.49"]))
    assert status == 0
    assert "| 2.4900 (3) | 2.5100 (1) |" in text


def test_stalled_sample_is_named(tmp_path):
    folder = make_run(tmp_path, ["2.49", None, "2.51"], row_line=NOT_MEASURED, band=None)
    status, text = record(folder)
    assert status == 1
    assert "| tt | 2 of 3 | 2.5000 | 14.14 | 2.4576 | 2.5424 | 2.4900 (1) | 2.5100 (3) | not measured |" in text
    assert '| tt | 2 | doAnalyses: TRAN:  Timestep too small; time = 1.1032e-05, timestep = 1.25e-20: trouble with node "vref" |' in text


def test_failed_measure_is_named(tmp_path):
    folder = make_run(tmp_path, ["2.49", "2.50", "2.51"], row_line=NOT_MEASURED, band=None)
    (folder / "spec" / "detector" / "tt_sample_3" / "run.log").write_text(
        "Error: measure  threshold_v  find(AT) : out of interval\n"
        " .meas tran threshold_v find v(VOUT) when v(PG)={vdd/2} rise=1 failed!\n")
    status, text = record(folder)
    assert status == 1
    assert "| tt | 3 | Error: measure  threshold_v  find(AT) : out of interval |" in text


def test_missing_sample_folder_is_named(tmp_path):
    folder = make_run(tmp_path, ["2.49", "2.50", "2.51"], row_line=NOT_MEASURED, band=None)
    status, text = record(folder, samples=4)
    assert status == 1
    assert "| tt | 4 | no run folder |" in text
    assert "| tt | 3 of 4 |" in text


def test_missed_row_fails(tmp_path):
    folder = make_run(tmp_path, ["2.49", "2.50", "2.51"], row_line=MET.replace("met on the schematic", "missed on the schematic"))
    status, text = record(folder)
    assert status == 1
    assert "| missed on the schematic |" in text


@pytest.mark.parametrize("spoil", [
    lambda folder: (folder / "spec" / "values.csv").unlink(),
    lambda folder: (folder / "spec" / "values.csv").write_text("row,where,value\npgood_threshold,tt,2.47\n"),
    lambda folder: (folder / "spec" / "values.csv").write_text(values_csv("2.4x", 2.53)),
    lambda folder: (folder / "spec" / "values.csv").write_text(values_csv("nan", 2.53)),
    lambda folder: (folder / "spec" / "values.csv").write_text(values_csv(2.46, 2.54)),
    lambda folder: (folder.parent / "tt.log").unlink(),
    lambda folder: (folder.parent / "tt.log").write_text(MET),
    lambda folder: (folder.parent / "tt.log").write_text(CLOSING),
    lambda folder: (folder / "spec" / "detector" / "tt_sample_2" / "run.log").write_text(MEASURES.format(value="2.5o")),
    lambda folder: (folder / "spec" / "detector" / "tt_sample_2" / "run.log").write_text(
        MEASURES.format(value="2.50") + MEASURES.format(value="2.51")),
    lambda folder: (folder / "spec" / "detector" / "tt_sample_4").mkdir(),
    lambda folder: (folder / "spec" / "detector" / "tt_sample_2" / "run.log").write_text(STALL),
])
def test_missing_or_garbled_input_fails(tmp_path, spoil):
    folder = make_run(tmp_path, ["2.49", "2.50", "2.51"])
    spoil(folder)
    status, text = record(folder)
    assert status == 1
    assert "| tt | no record |" in text
    assert "No record:" in text


def test_command_line(tmp_path, root):
    folder = make_run(tmp_path, ["2.49", None, "2.51"], row_line=NOT_MEASURED, band=None)
    done = subprocess.run([sys.executable, str(root / "python" / "detector_mismatch.py"), "--to", str(tmp_path / "record.md"),
                           "--samples", "3", "--run", "tt", str(folder), "sim"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "tt sample 2: doAnalyses: TRAN:  Timestep too small" in done.stderr
    assert "from `make detector-mismatch`" in (tmp_path / "record.md").read_text()
