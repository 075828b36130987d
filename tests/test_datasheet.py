import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("make_datasheet", ROOT / "doc" / "make_datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def write_values(folder, text):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)


def test_worst_follows_the_limit_in_both_orders():
    assert datasheet.worst([3.7, 2.5], {"max": 4}) == 3.7
    assert datasheet.worst([2.5, 3.7], {"max": 4}) == 3.7
    assert datasheet.worst([0.43, 0.33], {"min": 0.2}) == 0.33
    assert datasheet.worst([0.33, 0.43], {"min": 0.2}) == 0.33


def test_meets_checks_both_bounds():
    assert datasheet.meets(40.0, {"max": 40})
    assert not datasheet.meets(40.9, {"max": 40})
    assert not datasheet.meets(-0.1, {"min": 0})
    assert datasheet.meets(512, {"min": 512})


def test_values_collect_samples_under_their_corner(tmp_path):
    write_values(tmp_path, "row,where,value,unit,netlist\n"
                           "flags,tt,512.0,flags,schematic\n"
                           "mismatch_trimmed,ss sample 1,0.0,errors,schematic\n"
                           "mismatch_trimmed,ss sample 2,1.0,errors,schematic\n")
    values = datasheet.read_values(tmp_path)
    assert values["flags"] == {"tt": [512.0]}
    assert values["mismatch_trimmed"] == {"ss": [0.0, 1.0]}


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.MissingInput):
        datasheet.read_values(tmp_path)
    write_values(tmp_path, "row,where,value,unit,netlist\nflags,tt,lots,flags,schematic\n")
    with pytest.raises(datasheet.MissingInput):
        datasheet.read_values(tmp_path)


def test_empty_values_fail(tmp_path):
    write_values(tmp_path, "row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.MissingInput):
        datasheet.read_values(tmp_path)


def test_log_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("search_time_ns = 2.50195\nnote: something = else\nenergy_fj_per_bit = 41.5986\n")
    figures = datasheet.read_figures(log)
    assert figures == {"search_time_ns": 2.50195, "energy_fj_per_bit": 41.5986}
    with pytest.raises(datasheet.MissingInput):
        datasheet.read_figures(tmp_path / "absent.log")


def test_every_row_of_the_limits_has_a_source():
    import tomllib

    limits = tomllib.loads((ROOT / "signoff" / "tcam.limits.toml").read_text())
    for row in limits["spec"]:
        assert datasheet.row_source(row["figure"]) in datasheet.SOURCE_WORDS
    with pytest.raises(datasheet.MissingInput):
        datasheet.row_source("nokit.figure")
