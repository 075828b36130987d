import sys

import pytest

from tcam import logic_bench as lb

OUTPUT = """logic: failed check in case window_inside: code 4 fail 0, expected code 3 fail 0
logic: failed check in case every_code: code 4 fail 0, expected code 3 fail 0
logic: 2009 checks in 18 cases
logic.failures = 2
"""


def test_summary_reads_the_count():
    assert lb.summary(OUTPUT, "failures") == 2
    assert lb.summary("logic: 10 samples of 15 outputs\nlogic.unknown_outputs = 13\n", "unknown_outputs") == 13


def test_summary_keeps_figures_apart():
    text = "logic.failures = 0\nlogic.unknown_outputs = 7\n"
    assert lb.summary(text, "failures") == 0
    assert lb.summary(text, "unknown_outputs") == 7
    text = "logic.unknown_outputs = 0\nlogic.failures = 7\n"
    assert lb.summary(text, "failures") == 7
    assert lb.summary(text, "unknown_outputs") == 0


def test_missing_summary_fails():
    with pytest.raises(lb.BenchError):
        lb.summary(OUTPUT.replace("logic.failures = 2\n", ""), "failures")
    with pytest.raises(lb.BenchError):
        lb.summary("", "unknown_outputs")


@pytest.mark.parametrize("value", ["", "many", "-1", "1.5", "x", "2 failures"])
def test_garbled_summary_fails(value):
    with pytest.raises(lb.BenchError):
        lb.summary(f"logic.failures = {value}\n", "failures")


def test_repeated_summary_fails():
    with pytest.raises(lb.BenchError):
        lb.summary("logic.failures = 0\nlogic.failures = 0\n", "failures")


def test_failed_tool_fails(tmp_path):
    with pytest.raises(lb.BenchError, match="exited with 3"):
        lb.run([sys.executable, "-c", "import sys; print('logic.failures = 0'); sys.exit(3)"], tmp_path / "tool.log")
    assert "logic.failures = 0" in (tmp_path / "tool.log").read_text()


def test_missing_tool_fails(tmp_path):
    with pytest.raises(lb.BenchError, match="not installed"):
        lb.run([str(tmp_path / "absent"), "-V"], tmp_path / "absent.log")


def test_fatal_simulation_fails(tmp_path):
    source = tmp_path / "stop.sv"
    source.write_text("module stop;\n  initial begin\n    $display(\"logic.failures = 0\");\n    $fatal(1);\n  end\n"
                      "endmodule\n")
    image = tmp_path / "stop.vvp"
    lb.run(["iverilog", "-g2012", "-o", str(image), str(source)], tmp_path / "compile.log")
    with pytest.raises(lb.BenchError):
        lb.run(["vvp", "-n", str(image)], tmp_path / "stop.log")


def test_work_folder_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(lb.BenchError):
        lb.main(["logic_bench"])
