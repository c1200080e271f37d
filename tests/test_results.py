import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results  # noqa: E402

ROWS = {
    "step_min": {"name": "step_min", "min": 0.7},
    "step_max": {"name": "step_max", "max": 1.3},
    "gain_code0": {"name": "gain_code0", "min": 9.5, "max": 12.5},
}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


def test_worst_against_each_bound_in_both_orders():
    assert results.worst([0.9, 0.8], ROWS["step_min"]) == 0.8
    assert results.worst([0.8, 0.9], ROWS["step_min"]) == 0.8
    assert results.worst([1.1, 1.2], ROWS["step_max"]) == 1.2
    assert results.worst([1.2, 1.1], ROWS["step_max"]) == 1.2
    assert results.worst([12.0, 9.6], ROWS["gain_code0"]) == 9.6
    assert results.worst([10.0, 12.4], ROWS["gain_code0"]) == 12.4


def test_table_puts_each_corner_in_its_column(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "step_min,tt,0.95,dB,schematic\n"
                           "step_min,ss_hot,0.65,dB,schematic\n"
                           "step_max,ff_cold,1.05,dB,layout\n")
    lines = results.table(results.read_values(path), ROWS)
    assert lines[2] == "| smallest step at 46 MHz (dB) | at least 0.7 | schematic | 0.950 |  | 0.650, unmet |  |"
    assert lines[3] == "| largest step at 46 MHz (dB) | at most 1.3 | extracted |  |  |  | 1.050 |"


def test_samples_and_sweeps_give_the_worst_of_a_corner(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           'step_min,"ss_hot, mean - 3 sigma of 20 samples",0.75,dB,schematic\n'
                           "step_min,tt vref_cm=0.85,0.9,dB,schematic\n"
                           "step_min,tt vref_cm=1.2,0.8,dB,schematic\n")
    lines = results.table(results.read_values(path), ROWS)
    assert lines[2].endswith("| 0.800 |  | 0.750 |  |")


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nstep_min,tt,abc,dB,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_missing_file_and_wrong_columns_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(str(tmp_path / "none.csv"))
    with pytest.raises(results.ResultsError):
        results.read_values(write(tmp_path, "a,b\n1,2\n"))


def test_unknown_row_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nnoise_x,tt,1,dB,schematic\n")
    with pytest.raises(results.ResultsError):
        results.table(results.read_values(path), ROWS)


def test_drawn_cells_are_named_in_a_schematic_row(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nstep_min,tt,0.95,dB,schematic\n")
    lines = results.table(results.read_values(path, ["coarse"]), ROWS)
    assert lines[2].startswith("| smallest step at 46 MHz (dB) | at least 0.7 | schematic, coarse extracted |")


def test_run_folder_names_its_configuration():
    assert results.config_of("build/signoff/amistep/spec/values.csv") == os.path.join("signoff", "amistep.toml")
    assert results.drawn_cells("signoff/amistep.toml") == ["coarse"]
    with pytest.raises(results.ResultsError):
        results.config_of("values.csv")
