"""Figures of the critical-row bench, from the evaluations that benches/critical_row.sp writes.

Run by signoff after each critical_row run (python3 -m tcam.critical_row_measure); reads one raw file an evaluation
from $SIGNOFF_DIR and prints `name = number` lines. A missing file, vector or edge raises, so the run fails.
"""

import re

import numpy as np

from tcam import raw
from tcam.bank_measure import (MeasureError, Waves, logic_level, longest_run, near_rail, print_figures,
                               run_environment, run_post)

CODES = 8
DEFAULT_CODE = 2
CAPTURE = 5.1e-9
SEARCHES = ("calibration", "segment0", "stage2")
VECTORS = ("eval", "sl3", "slb15", "match0", "match16", "match17", "t_miss", "eval2_n")
LINES = {"segment0": "sl3", "stage2": "slb15"}


def raw_name(search, code):
    return f"{search}_code{code}.raw"


def captured(waves):
    """Capture time of an evaluation, which must end at the falling clock edge."""
    if abs(waves.time[-1] - CAPTURE) > 1e-12:
        raise MeasureError(f"an evaluation ends at {waves.time[-1] * 1e9:.4f} ns, not at the capture edge")
    return CAPTURE


def window(calibration, vdd):
    """Window and trimmed code as the logic sees R0 and R1, at vdd/2; (None, default) if no code passes."""
    passing = []
    for code in range(CODES):
        waves = calibration[code]
        when = captured(waves)
        passing.append(logic_level(waves, "match16", when, vdd) and not logic_level(waves, "match17", when, vdd))
    found = longest_run(passing)
    if found is None:
        return None, DEFAULT_CODE
    return found, (found[0] + found[1]) // 2


def errors(evaluations, code, vdd):
    """Wrong flags at one code, each judged within a fifth of vdd of the rail it should hold."""
    calibration = evaluations[("calibration", code)]
    when = captured(calibration)
    wrong = (not near_rail(calibration, "match16", when, vdd, True)) + (not near_rail(calibration, "match17", when, vdd, False))
    for search in LINES:
        waves = evaluations[(search, code)]
        wrong += not near_rail(waves, "match0", captured(waves), vdd, False)
    return int(wrong)


def flag_fall(waves, start, vdd):
    """First fall of match0 through vdd/2 after start, or None if the flag is not below vdd/2 at the capture."""
    when = captured(waves)
    if logic_level(waves, "match0", when, vdd):
        return None
    fall = waves.first_crossing("v(match0)", vdd / 2, False, start, when)
    if fall is None:
        raise MeasureError(f"match0 is low at the capture but did not fall after {start * 1e9:.3f} ns")
    return fall


def rise(waves, name, vdd):
    found = waves.first_crossing(f"v({name})", vdd / 2, True, waves.time[0], captured(waves))
    if found is None:
        raise MeasureError(f"{name} did not rise")
    return found


def check(evaluations):
    for (search, code), waves in evaluations.items():
        for name in VECTORS:
            if not np.all(np.isfinite(waves(f"v({name})"))):
                raise MeasureError(f"v({name}) is not finite in {raw_name(search, code)}")


def measure(evaluations, vdd):
    check(evaluations)
    missing = [raw_name(*key) for key in [("calibration", code) for code in range(CODES)] if key not in evaluations]
    if missing:
        raise MeasureError(f"no calibration evaluation {', '.join(missing)}")
    found, code = window([evaluations[("calibration", c)] for c in range(CODES)], vdd)
    for key in [(search, c) for search in LINES for c in (code, DEFAULT_CODE)]:
        if key not in evaluations:
            raise MeasureError(f"no evaluation {raw_name(*key)}")
    figures = {"code_trimmed": code}

    # flags
    figures["errors_trimmed"] = errors(evaluations, code, vdd) + (found is None)
    figures["errors_untrimmed"] = errors(evaluations, DEFAULT_CODE, vdd)

    # line to flag, at the trimmed code
    delays = {}
    for search, line in LINES.items():
        waves = evaluations[(search, code)]
        start = rise(waves, line, vdd)
        fall = flag_fall(waves, start, vdd)
        if fall is not None:
            delays[search] = fall - start
    if "segment0" in delays:
        figures["eval_segment0_ns"] = delays["segment0"] * 1e9
    if "stage2" in delays:
        waves = evaluations[("stage2", code)]
        miss = rise(waves, "t_miss", vdd)
        stage = waves.first_crossing("v(eval2_n)", vdd / 2, False, waves.time[0], captured(waves))
        if stage is None:
            raise MeasureError("eval2_n did not fall in the stage-2 search")
        figures["eval_stage2_ns"] = delays["stage2"] * 1e9
        figures["stage_margin_ns"] = (stage - miss) * 1e9
    if len(delays) == 2:
        figures["eval_ns"] = max(delays.values()) * 1e9

    # search time, eval at the drivers to the flag
    waves = evaluations[("stage2", code)]
    start = rise(waves, "eval", vdd)
    fall = flag_fall(waves, start, vdd)
    if fall is not None:
        figures["search_time_trimmed_ns"] = (fall - start) * 1e9
    return figures


def logged_code(log):
    """The trimmed code that the deck printed, which the later searches ran at."""
    found = re.findall(r"(?m)^code_trimmed = ([0-9]+)\s*$", log)
    if len(found) != 1:
        raise MeasureError(f"the run log holds {len(found)} code_trimmed lines")
    return int(found[0])


def read(folder):
    evaluations = {}
    for search in SEARCHES:
        for code in range(CODES):
            path = folder / raw_name(search, code)
            if path.exists():
                evaluations[(search, code)] = Waves(raw.read(path))
    return evaluations


def main():
    folder, vdd = run_environment()
    figures = measure(read(folder), vdd)
    deck_code = logged_code((folder / "run.log").read_text(errors="replace"))
    if figures.pop("code_trimmed") != deck_code:
        raise MeasureError(f"the deck trimmed to code {deck_code}, the calibration evaluations give another")
    print_figures(figures)


if __name__ == "__main__":
    run_post(main)
