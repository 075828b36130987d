import numpy as np
import pytest

from tcam import critical_row_measure as crm
from tcam import raw
from tcam.bank_measure import MeasureError, Waves

VDD = 1.8
POINTS = 1161
EDGE = 100e-12
NAMES = ("eval", "sl3", "slb15", "match0", "match16", "match17", "t_miss", "eval2_n")


def step(time, when, before, after):
    """Ramp of EDGE width that crosses the middle of before and after exactly at when."""
    return np.interp(time, [when - EDGE / 2, when + EDGE / 2], [before, after])


class Bench:
    """Ideal evaluations of the critical row: window 1 to 5 (code 3), flags fall fully on a mismatch."""

    def __init__(self, window=(1, 5)):
        self.window = window
        self.time = np.linspace(0, crm.CAPTURE, POINTS)
        self.level = {}
        self.fall = {("segment0", 3): 2.5e-9, ("stage2", 3): 3.8e-9, ("segment0", 2): 2.3e-9, ("stage2", 2): 3.3e-9}
        self.eval_rise = 1.4e-9
        self.line_rise = 1.6e-9
        self.miss_rise = 2.0e-9
        self.stage_fall = 2.45e-9

    def evaluation(self, search, code):
        time = self.time
        low, high = self.window
        vectors = {"time": time.copy()}
        vectors["v(eval)"] = step(time, self.eval_rise, 0, VDD)
        vectors["v(sl3)"] = step(time, self.line_rise, 0, VDD * (search == "segment0"))
        vectors["v(slb15)"] = step(time, self.line_rise, 0, VDD * (search == "stage2"))
        vectors["v(t_miss)"] = step(time, self.miss_rise, 0, VDD)
        vectors["v(eval2_n)"] = step(time, self.stage_fall, VDD, 0)
        r0 = self.level.get(("match16", code), VDD if code >= low else 0)
        r1 = self.level.get(("match17", code), VDD if code > high else 0)
        vectors["v(match16)"] = step(time, 2.0e-9, VDD, r0)
        vectors["v(match17)"] = step(time, 2.2e-9, VDD, r1)
        flag = self.level.get(("match0", search, code), 0 if search != "calibration" else VDD)
        vectors["v(match0)"] = step(time, self.fall.get((search, code), 2.8e-9), VDD, flag)
        return Waves(vectors)

    def build(self, skip=()):
        found = {(search, code): self.evaluation(search, code)
                 for search in crm.SEARCHES for code in range(crm.CODES)}
        return {key: waves for key, waves in found.items() if key not in skip}


def test_ideal_row():
    figures = crm.measure(Bench().build(), VDD)
    assert figures["code_trimmed"] == 3
    assert (figures["errors_trimmed"], figures["errors_untrimmed"]) == (0, 0)
    assert figures["eval_segment0_ns"] == pytest.approx(0.9, abs=0.002)
    assert figures["eval_stage2_ns"] == pytest.approx(2.2, abs=0.002)
    assert figures["eval_ns"] == pytest.approx(2.2, abs=0.002)
    assert figures["stage_margin_ns"] == pytest.approx(0.45, abs=0.002)
    assert figures["search_time_trimmed_ns"] == pytest.approx(2.4, abs=0.002)


def test_search_time_counts_from_eval_not_from_the_line():
    bench = Bench()
    bench.eval_rise = 1.0e-9
    figures = crm.measure(bench.build(), VDD)
    assert figures["search_time_trimmed_ns"] == pytest.approx(2.8, abs=0.002)
    assert figures["eval_stage2_ns"] == pytest.approx(2.2, abs=0.002)


def test_delays_come_from_the_trimmed_code():
    bench = Bench(window=(2, 2))
    figures = crm.measure(bench.build(), VDD)
    assert figures["code_trimmed"] == 2
    assert figures["eval_segment0_ns"] == pytest.approx(0.7, abs=0.002)
    assert figures["search_time_trimmed_ns"] == pytest.approx(1.9, abs=0.002)


@pytest.mark.parametrize("falls, slowest", [((2.5e-9, 3.8e-9), 2.2), ((3.9e-9, 2.4e-9), 2.3)])
def test_eval_is_the_slower_search(falls, slowest):
    bench = Bench()
    bench.fall[("segment0", 3)], bench.fall[("stage2", 3)] = falls
    assert crm.measure(bench.build(), VDD)["eval_ns"] == pytest.approx(slowest, abs=0.002)


# each flag of the trimmed code, judged within a fifth of vdd of its rail
@pytest.mark.parametrize("key, level, errors", [
    (("match0", "stage2", 3), 0.45, 1), (("match0", "stage2", 3), 0.21, 1), (("match0", "stage2", 3), 0.19, 0),
    (("match0", "segment0", 3), 0.3, 1), (("match17", 3), 0.25, 1), (("match17", 3), 0.15, 0),
    (("match16", 3), 0.75, 1), (("match16", 3), 0.85, 0)])
def test_weak_flag_is_an_error(key, level, errors):
    bench = Bench()
    bench.level[key] = level * VDD
    figures = crm.measure(bench.build(), VDD)
    assert figures["code_trimmed"] == 3
    assert (figures["errors_trimmed"], figures["errors_untrimmed"]) == (errors, 0)


def test_weak_flag_at_the_default_code_is_an_untrimmed_error():
    bench = Bench()
    bench.level[("match0", "segment0", 2)] = 0.3 * VDD
    figures = crm.measure(bench.build(), VDD)
    assert (figures["errors_trimmed"], figures["errors_untrimmed"]) == (0, 1)


def test_weak_flag_keeps_its_delay():
    bench = Bench()
    bench.level[("match0", "stage2", 3)] = 0.3 * VDD
    # the ramp to 0.3 vdd passes vdd/2 21 ps after its middle
    assert crm.measure(bench.build(), VDD)["search_time_trimmed_ns"] == pytest.approx(2.421, abs=0.002)


def test_flag_that_stays_high_gives_no_delay():
    bench = Bench()
    bench.level[("match0", "stage2", 3)] = 0.55 * VDD
    figures = crm.measure(bench.build(), VDD)
    assert figures["errors_trimmed"] == 1
    assert "eval_segment0_ns" in figures
    for name in ("search_time_trimmed_ns", "eval_stage2_ns", "eval_ns", "stage_margin_ns"):
        assert name not in figures


def test_no_window_keeps_the_default_and_counts_an_error():
    bench = Bench()
    for code in range(crm.CODES):
        bench.level[("match17", code)] = VDD
    figures = crm.measure(bench.build(), VDD)
    assert figures["code_trimmed"] == crm.DEFAULT_CODE
    assert figures["errors_untrimmed"] == 1
    assert figures["errors_trimmed"] == 2


@pytest.mark.parametrize("key", [("calibration", 5), ("stage2", 3), ("segment0", 2)])
def test_missing_evaluation_fails(key):
    with pytest.raises(MeasureError, match=f"{key[0]}_code{key[1]}"):
        crm.measure(Bench().build(skip=[key]), VDD)


@pytest.mark.parametrize("name", NAMES)
def test_missing_vector_fails(name):
    evaluations = Bench().build()
    del evaluations[("stage2", 3)].vectors[f"v({name})"]
    with pytest.raises(MeasureError, match=name):
        crm.measure(evaluations, VDD)


@pytest.mark.parametrize("name", NAMES)
def test_garbled_vector_fails(name):
    evaluations = Bench().build()
    evaluations[("calibration", 3)].vectors[f"v({name})"][5] = np.nan
    with pytest.raises(MeasureError, match=name):
        crm.measure(evaluations, VDD)


def test_evaluation_cut_short_fails():
    evaluations = Bench().build()
    short = evaluations[("segment0", 3)]
    keep = short.time < 5e-9
    evaluations[("segment0", 3)] = Waves({name: values[keep] for name, values in short.vectors.items()})
    with pytest.raises(MeasureError, match="capture"):
        crm.measure(evaluations, VDD)


def test_flag_low_before_its_line_fails():
    bench = Bench()
    bench.fall[("segment0", 3)] = 1.0e-9
    with pytest.raises(MeasureError, match="did not fall"):
        crm.measure(bench.build(), VDD)


def test_line_that_never_rises_fails():
    bench = Bench()
    bench.line_rise = 6.0e-9
    with pytest.raises(MeasureError, match="sl3 did not rise"):
        crm.measure(bench.build(), VDD)


def write_raw(path, waves):
    names = ["time"] + [f"v({name})" for name in NAMES]
    header = ["Title: critical row", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(waves.time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([waves.vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def run_folder(tmp_path, bench, code_line="code_trimmed = 3"):
    for (search, code), waves in bench.build().items():
        write_raw(tmp_path / crm.raw_name(search, code), waves)
    (tmp_path / "run.log").write_text(f"window_low = 1\nwindow_high = 5\n{code_line}\n")
    return tmp_path


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, Bench())))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    crm.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"errors_trimmed", "errors_untrimmed", "eval_segment0_ns", "eval_stage2_ns", "eval_ns",
                            "stage_margin_ns", "search_time_trimmed_ns"}
    assert float(printed["search_time_trimmed_ns"]) == pytest.approx(2.4, abs=0.002)


def test_main_fails_when_the_deck_trimmed_elsewhere(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, Bench(), "code_trimmed = 4")))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError, match="code 4"):
        crm.main()


def test_main_needs_the_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, Bench())))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        crm.main()


def test_garbled_raw_fails(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, Bench())
    path = folder / crm.raw_name("stage2", 3)
    path.write_bytes(path.read_bytes()[:-100])
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(raw.RawError):
        crm.main()


@pytest.mark.parametrize("log", ["window_low = 1\n", "code_trimmed = 3\ncode_trimmed = 3\n"])
def test_log_without_one_trimmed_code_fails(log):
    with pytest.raises(MeasureError, match="code_trimmed"):
        crm.logged_code(log)
