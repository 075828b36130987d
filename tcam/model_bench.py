"""Model bench, run by signoff once a corner (python3 -m tcam.model_bench).

Every deck runs in $SIGNOFF_DIR on one thread, one after the other. A failed simulation, a missing waveform or an
edge that a fit needs stops the bench with a non-zero exit.
"""

import json
import os
import re
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from tcam import model, raw
from tcam.bank_measure import MeasureError, Waves

CODES = 8
LEG_WEIGHTS = (1, 2, 4)
COMPARE_RATIO = 0.6
PRE_FALL = 1.0e-9
EVAL_RISE = 1.3e-9
EDGE = 0.15e-9
EVALUATION = 5e-9
STOP = EVAL_RISE + EVALUATION
STAGE2_EVAL2 = 1.2e-9
DROOP_STOP = EVAL_RISE + EVALUATION
SWEEP_STEP = 0.01
# the word's delays at 25 ps lie within 0.35% of those at 10 ps, for 40% less time
FIXTURE_STEP = 25e-12

# the feedback pfet is swept on a coarse grid and carried onto the model's finer one, because with
# ngbehavior=hsa, which the sign-off start-up file sets, ngspice solves every point of a DC sweep from scratch
# a discharge ends when miss reaches vdd/2, so no level between 0.5 and 1.0 is needed
GRID_STEP = 0.05
TABLE_STEP = 0.02
MISS_LEVELS = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 1.0)
RAMP_START = 0.5e-9
RAMP = 2e-9

# supply ripple for the droop, a share of vdd, falling from the start of evaluation
# no ripple is specified, so 2% of vdd at 200 MHz stands for the bank's own switching
RIPPLE = 0.02
RIPPLE_FREQUENCY = 200e6
RIPPLE_START = EVAL_RISE + EDGE

# spread for the table's error probability: the kit's own mismatch models, switched on in the match deck with
# these fixed seeds
MISMATCH_SEEDS = tuple(range(1, 9))
TABLE_SEGMENTS = 64
GATE_LEVELS = (0.35, 0.45, 0.55, 0.65, 0.8, 1.0)

# a margin needs only the match current at full g, so a sample sweeps that level and the keeper at the trimmed code
SAMPLE_LEVELS = (1.0,)

# stored trits of the word under test: trit 3 (segment 0, farthest cell) holds 0 and trit 15 (segment 3) holds 1,
# the other trits are X with their columns uncared
WORD_TRIT3 = "0"
WORD_TRIT15 = "1"
SEARCHES = {"segment0": {"key3": 1, "key15": 1, "line": "sl3"},
            "stage2": {"key3": 0, "key15": 0, "line": "slb15"}}


class BenchError(RuntimeError):
    pass


def trit_state(trit):
    """(z, o) of a stored trit."""
    return {"0": (1, 0), "1": (0, 1), "X": (0, 0)}[trit]


def segment_line(name, lines, en, miss, cell="ml_segment", probe=""):
    """A segment with word line low and bit lines precharged; lines holds (sl, slb) of cells 0 to 3."""
    ports = ["0"]
    for sl, slb in lines:
        ports += ["supply", "supply", "supply", "supply", sl, slb]
    ports += ["pre", en, "ken_n0", "ken_n1", "ken_n2", miss, "supply", "supply", "0"]
    head = f"{name} {probe} " if probe else f"{name} "
    return head + " ".join(ports) + f" {cell}"


def stored_state(name, trits):
    """.ic lines that set the SRAM halves of a drawn segment's four cells."""
    values = []
    for index, trit in enumerate(trits):
        z, o = trit_state(trit)
        for node, level in ((f"xc{index}_z", z), (f"xc{index}_z_n", 1 - z), (f"xc{index}_o", o),
                            (f"xc{index}_o_n", 1 - o)):
            values.append(f"v({name}.{node})=" + ("{vdd}" if level else "0"))
    return ".ic " + " ".join(values)


def phases():
    return [
        "* phases through 100 ohm with 150 ps edges",
        f"vpre pre_source 0 pwl(0 {{vdd}} {PRE_FALL:.4g} {{vdd}} {PRE_FALL + EDGE:.4g} 0)",
        "rpre pre_source pre 100",
        f"veval eval_source 0 pwl(0 0 {EVAL_RISE:.4g} 0 {EVAL_RISE + EDGE:.4g} {{vdd}})",
        "reval eval_source eval 100",
    ]


def code_sources(through_driver):
    """Keeper code lines, either from code bits through code_driver or straight onto ken_n through 100 ohm."""
    lines = []
    if through_driver:
        lines.append("* code bits through code_driver, as in the bank")
        for bit in range(3):
            lines += [f"vcode{bit} code{bit}_source 0 0", f"rcode{bit} code{bit}_source code{bit} 1k"]
        lines.append("xcode code0 code1 code2 ken_n0 ken_n1 ken_n2 supply 0 code_driver")
    else:
        for bit in range(3):
            lines += [f"vken{bit} ken_n{bit}_source 0 {{vdd}}", f"rken{bit} ken_n{bit}_source ken_n{bit} 100"]
    return lines


def search_column(index, key):
    """Search-line driver of one cared column, its key through 1k, and the lines' load of the other 17 rows."""
    lines = [f"vkey{index} key{index}_source 0 {'{vdd}' if key else 0}",
             f"rkey{index} key{index}_source key{index} 1k",
             f"xsl{index} key{index} supply eval sl{index} slb{index} supply 0 sl_driver"]
    for line in (f"sl{index}", f"slb{index}"):
        lines += [f"xother_{line} {line} 0 other_{line} supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 "
                  "ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17",
                  f"cg_other_{line} other_{line} 0 41f",
                  f"cw_{line} {line} 0 21f"]
    return lines


def replica_column():
    """The far-end replica search line of the timing segment, high in every evaluation."""
    return ["xslr supply supply eval sl_far slb_far supply 0 sl_driver",
            "xslr_load 0 supply sl_far supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 "
            "ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18",
            "cw_sl_far sl_far 0 22f",
            "cw_slb_far slb_far 0 22f"]


def timing_segment():
    """T with its farthest cell 0 on the replica line, the stage timer, and the stage gates of 15 other rows."""
    return ([segment_line("xt", [("0", "0")] * 3 + [("sl_far", "slb_far")], "supply", "t_miss"),
             stored_state("xt", "XXX0"),
             "xstage t_miss eval 0 eval2_n eval2_rep_n supply 0 stage_timer",
             "xfar_en_p far_en eval2_n supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 "
             "ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=15",
             "xfar_en_n far_en eval2_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
             "ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15"])


def control(body, saves):
    return [".options klu", ".control", "set num_threads=1", "set filetype=binary",
            "save " + " ".join(saves)] + body + [".endc", ".end"]


def includes(header, netlist):
    return [f".include {header}", f".include {netlist}", "", "vsupply supply 0 {vdd}"]


def code_levels(code, vdd, through_driver):
    """alter lines that apply a keeper code, as code bits or as ken_n levels."""
    lines = []
    for bit in range(3):
        on = (code >> bit) & 1
        if through_driver:
            lines.append(f"alter vcode{bit} = {vdd * on:.6g}")
        else:
            lines.append(f"alter vken{bit} = {vdd * (1 - on):.6g}")
    return lines


def fixture_deck(header, netlist, vdd):
    """One word (segment 0 and segment 3 mismatching in their farthest cells), T, stage_timer, word_sense, real
    search-line drivers and code_driver, searched at every code for both mismatches."""
    word = ["X"] * 16
    word[3], word[15] = WORD_TRIT3, WORD_TRIT15
    lines = ["model fixture: one word against transistors, single mismatches in segment 0 and in segment 3", ""]
    lines += includes(header, netlist)
    lines += phases() + code_sources(True)
    lines += ["", "* cared columns 3 and 15 and the replica line, every other column uncared and low"]
    lines += search_column(3, 1) + search_column(15, 1) + replica_column()
    lines += ["", "* word under test, segment 0 evaluating at once and segments 1 to 3 behind the stage gate"]
    for segment in range(4):
        cells = []
        for cell in range(4):
            trit = 4 * segment + cell
            cells.append((f"sl{trit}", f"slb{trit}") if trit in (3, 15) else ("0", "0"))
        lines.append(segment_line(f"xseg{segment}", cells, "supply" if segment == 0 else "en", f"miss{segment}"))
        lines.append(stored_state(f"xseg{segment}", "".join(word[4 * segment:4 * segment + 4])))
    lines += ["xsense miss0 miss1 miss2 miss3 eval2_n match en supply supply 0 word_sense"]
    lines += ["", "* timing segment and stage timer"] + timing_segment()
    body = []
    for code in range(CODES):
        body += code_levels(code, vdd, True)
        for search, setting in SEARCHES.items():
            body += [f"alter vkey3 = {vdd * setting['key3']:.6g}", f"alter vkey15 = {vdd * setting['key15']:.6g}",
                     f"tran {FIXTURE_STEP:.4g} {STOP:.4g}", f"write fixture_{search}_code{code}.raw"]
    saves = ["v(sl3)", "v(slb15)", "v(sl_far)", "v(match)", "v(miss0)", "v(miss3)", "v(t_miss)", "v(eval2_n)",
             "v(en)", "v(xseg0.ml)", "v(xseg3.ml)", "v(xt.ml)"]
    return "\n".join(lines + [""] + control(body, saves)) + "\n"


def probe_netlist(netlist):
    """The extracted segment again as ml_segment_probe, with its match line, keeper node and footer node as ports,
    so that the DC runs can hold ml at a level."""
    text = Path(netlist).read_text()
    found = re.search(r"(?ms)^\.subckt ml_segment (.*?)^\.ends", text)
    if not found:
        raise BenchError(f"{netlist} holds no ml_segment")
    for node in ("ml", "kp", "vg"):
        if not re.search(rf"(?m)\s{node}(\s|$)", found.group(1)):
            raise BenchError(f"the extracted ml_segment has no net {node}")
    return ".subckt ml_segment_probe ml kp vg " + found.group(1) + ".ends\n"


def dc_probe(kp):
    """The probe segment with every cell holding 0, so a low search line holds its g low and sl3 sets g of
    cell 3."""
    return (f"xdut ml {kp} vg supply supply 0 0 supply 0 0 supply 0 0 supply 0 0 supply 0 0 supply 0 0 supply 0 0 "
            "supply sl3 0 pre supply ken_n0 ken_n1 ken_n2 miss supply supply 0 ml_segment_probe")


def dc_sources():
    return (["vsupply supply 0 {vdd}", "vml ml 0 {vdd}", "vpre pre 0 0", "vsl3 sl3 0 0"]
            + [f"vken{bit} ken_n{bit} 0 {{vdd}}" for bit in range(3)])


def match_deck(header, probe, vdd, levels=GATE_LEVELS, codes=tuple(range(CODES))):
    """Match current against ml at the g levels, and the whole keeper's current at the codes (code 0 first, as the
    background of the others)."""
    if not codes or codes[0] != 0:
        raise BenchError("the match deck needs code 0 first")
    lines = ["model blocks: match and keeper currents of one segment with its match line held", ""]
    lines += [f".include {header}", f".include {probe}", ""] + dc_sources() + [dc_probe("kp")]
    body = []
    sweep = f"dc vml 0 {vdd:.6g} {SWEEP_STEP * vdd:.6g}"
    for level in levels:
        body += [f"alter vsl3 = {level * vdd:.6g}", sweep, f"write dc_match_{round(level * 100)}.raw"]
    body += ["alter vsl3 = 0"]
    for code in codes:
        body += code_levels(code, vdd, False) + [sweep, f"write dc_code{code}.raw"]
    saves = ["i(vml)", "v(kp)", "v(miss)", "v(xdut.xc3_g)"]
    return "\n".join(lines + [""] + control(body, saves)) + "\n"


def keeper_deck(header, probe, vdd):
    """Leg groups alone against their drop (kp held, ml low and miss high so that the feedback pfet is off), and
    the feedback pfet alone against kp and ml at several levels of miss (legs off)."""
    lines = ["model blocks: keeper legs and feedback pfet of one segment, kp and miss held", ""]
    lines += [f".include {header}", f".include {probe}", ""] + dc_sources()
    lines += ["vkp kp 0 {vdd}", "vmiss miss 0 {vdd}", dc_probe("kp")]
    body = ["alter vml = 0"]
    for weight in LEG_WEIGHTS:
        body += code_levels(weight, vdd, False)
        body += [f"dc vkp 0 {vdd:.6g} {SWEEP_STEP * vdd:.6g}", f"write dc_legs{weight}.raw"]
    body += code_levels(0, vdd, False)
    for level in MISS_LEVELS:
        body += [f"alter vmiss = {level * vdd:.6g}",
                 f"dc vkp 0 {vdd:.6g} {GRID_STEP * vdd:.6g} vml 0 {vdd:.6g} {GRID_STEP * vdd:.6g}",
                 f"write dc_feedback_{round(level * 100)}.raw"]
    saves = ["i(vml)", "i(vkp)", "v(ml)", "v(kp)"]
    return "\n".join(lines + [""] + control(body, saves)) + "\n"


def capacitance_deck(header, probe, vdd):
    """ml of an all-match segment at code 0 ramped down by its source, so that the source's current is the match
    line's own charge, the sense inverter switching on the way."""
    lines = ["model blocks: match-line capacitance of one segment from a falling ramp", ""]
    lines += [f".include {header}", f".include {probe}", ""]
    lines += [line for line in dc_sources() if not line.startswith("vml ")]
    lines += [f"vml ml 0 pwl(0 {{vdd}} {RAMP_START:.4g} {{vdd}} {RAMP_START + RAMP:.4g} 0)", dc_probe("kp")]
    body = [f"tran 5p {RAMP_START + RAMP:.4g}", "write block_capacitance.raw"]
    return "\n".join(lines + [""] + control(body, ["i(vml)", "v(ml)"])) + "\n"


def segment0_deck(header, netlist, vdd):
    """Segment 0 alone at code 0, mismatching in its farthest cell, with word_sense as its load."""
    lines = ["model blocks: one-bit discharge of segment 0 at code 0 into the word sense", ""]
    lines += includes(header, netlist) + phases() + code_sources(False)
    lines += search_column(3, 1)
    lines += [segment_line("xseg", [("0", "0")] * 3 + [("sl3", "slb3")], "supply", "miss0"),
              stored_state("xseg", "XXX0"),
              "xsense miss0 0 0 0 supply match en supply supply 0 word_sense"]
    body = code_levels(0, vdd, False) + ["tran 5p 3.5n", "write block_segment0.raw"]
    saves = ["v(sl3)", "v(xseg.xc3_g)", "v(xseg.ml)", "v(miss0)", "v(match)"]
    return "\n".join(lines + [""] + control(body, saves)) + "\n"


def timing_deck(header, netlist, vdd):
    """T at code 0 with the stage timer, and one word's stage gate with three footers on en."""
    lines = ["model blocks: timing segment, stage timer and stage gate at code 0", ""]
    lines += includes(header, netlist) + phases() + code_sources(False)
    lines += replica_column() + timing_segment()
    lines += ["xsense 0 0 0 0 eval2_n match en supply supply 0 word_sense",
              "xfooters 0 en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3"]
    body = code_levels(0, vdd, False) + ["tran 5p 4n", "write block_timing.raw"]
    saves = ["v(sl_far)", "v(xt.xc3_g)", "v(xt.ml)", "v(t_miss)", "v(eval2_n)", "v(en)"]
    return "\n".join(lines + [""] + control(body, saves)) + "\n"


def stage2_deck(header, netlist, vdd):
    """Segment 3 alone at code 0 as a stage-2 segment, its en from the stage gate at a fixed eval2."""
    lines = ["model blocks: stage-2 segment at code 0, eval2 at a fixed time", ""]
    lines += includes(header, netlist) + phases() + code_sources(False)
    lines += search_column(15, 0)
    fall = EVAL_RISE + STAGE2_EVAL2
    lines += [f"veval2 eval2_n_source 0 pwl(0 {{vdd}} {fall:.4g} {{vdd}} {fall + EDGE:.4g} 0)",
              "reval2 eval2_n_source eval2_n 100",
              segment_line("xseg", [("0", "0")] * 3 + [("sl15", "slb15")], "en", "miss3"),
              stored_state("xseg", "XXX1"),
              "xsense 0 0 0 miss3 eval2_n match en supply supply 0 word_sense",
              "xfooters 0 en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2"]
    body = code_levels(0, vdd, False) + ["tran 5p 4.5n", "write block_stage2.raw"]
    saves = ["v(slb15)", "v(xseg.ml)", "v(xseg.vg)", "v(eval2_n)", "v(en)", "v(miss3)", "v(match)"]
    return "\n".join(lines + [""] + control(body, saves)) + "\n"


def droop_deck(header, netlist, vdd, ripple):
    """An all-X segment at code 0 on columns searched with sl high, so that its floating g nodes leak up, on a
    supply that carries the ripple when ripple is set."""
    amplitude = RIPPLE * vdd if ripple else 0.0
    lines = ["model blocks: droop of an all-match segment at code 0" + (" with supply ripple" if ripple else ""), ""]
    lines += includes(header, netlist) + phases() + code_sources(False)
    for column in range(4):
        lines += search_column(column, 1)
    lines += [f"vripple segment_supply 0 sin({{vdd}} {amplitude:.6g} {RIPPLE_FREQUENCY:.6g} {RIPPLE_START:.4g} 0 180)",
              segment_line("xseg", [(f"sl{k}", f"slb{k}") for k in range(4)], "supply", "miss0")
              .replace(" miss0 supply supply 0 ", " miss0 segment_supply segment_supply 0 "),
              stored_state("xseg", "XXXX"),
              "xsense miss0 0 0 0 supply match en supply supply 0 word_sense"]
    name = "block_ripple.raw" if ripple else "block_droop.raw"
    body = code_levels(0, vdd, False) + [f"tran 10p {DROOP_STOP:.4g}", f"write {name}"]
    saves = ["v(xseg.ml)", "v(segment_supply)"]
    return "\n".join(lines + [""] + control(body, saves)) + "\n"


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch switched on and its own fixed seed."""
    text = Path(header).read_text()
    if not re.search(r"(?mi)^\.param mc_mm_switch=0\s*$", text) or not re.search(r"(?mi)^\.option seed=", text):
        raise BenchError(f"{header} sets no mismatch switch or seed to change")
    text = re.sub(r"(?mi)^\.param mc_mm_switch=0\s*$", ".param MC_MM_SWITCH=1", text)
    return re.sub(r"(?mi)^\.option seed=\d+", f".option seed={seed}", text)


def run_deck(folder, name, text):
    """Write and run one deck; raise unless ngspice ends cleanly."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    problems = [line for line in (result.stdout + result.stderr).splitlines()
                if re.search(r"(?i)\berror\b|fatal|ignored|aborted|singular matrix|timestep too small|no convergence",
                             line)]
    if result.returncode != 0 or problems:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}; " + "; ".join(problems[:3]))


# measurements

def sweep(path):
    return raw.read(path, scale="v(v-sweep)")


def line_delay(waves, line, vdd, stop):
    """Delay from the search line crossing vdd/2 upward to the flag crossing vdd/2 downward, or None if the flag
    is still high at stop."""
    rise = waves.first_crossing(f"v({line})", vdd / 2, True, 0, stop)
    if rise is None:
        raise MeasureError(f"search line {line} never rises through vdd/2")
    fall = waves.first_crossing("v(match)", vdd / 2, False, rise, stop)
    if fall is None:
        if waves.at("v(match)", stop) < vdd / 2:
            raise MeasureError("the flag was low before the search line rose")
        return None
    return fall - rise


def edge(waves, node, level, rising, start=0.0):
    found = waves.first_crossing(f"v({node})", level, rising, start, np.inf)
    if found is None:
        raise MeasureError(f"{node} never crosses {level:.3g} V {'upward' if rising else 'downward'}")
    return found


def keeper_ratio(keeper_current, match_current, ml, threshold):
    """Largest share of the match current that the keeper carries over the swing above the sense threshold."""
    above = ml >= threshold
    if not above.any() or np.any(match_current[above] <= 0):
        raise MeasureError("no match current over the swing")
    return float(np.max(keeper_current[above] / match_current[above]))


def dc_currents(folder, vdd, gate_levels=GATE_LEVELS, codes=tuple(range(CODES))):
    """Match table, keeper current and its largest share of the full-g match current at the codes (by code), and
    the sense threshold from the match deck's sweeps."""
    base = sweep(folder / "dc_code0.raw")
    ml = base["v(v-sweep)"]
    background = base["i(vml)"]
    rows, levels = [], []
    for level in gate_levels:
        data = sweep(folder / f"dc_match_{round(level * 100)}.raw")
        if len(data["i(vml)"]) != len(ml):
            raise MeasureError("match sweeps of unequal length")
        rows.append(background - data["i(vml)"])
        levels.append(float(np.median(data["v(xdut.xc3_g)"])))
    match = model.MatchCurrent(ml, np.array(levels), np.array(rows))
    threshold = model.sense_threshold(ml, base["v(miss)"], vdd)
    keepers = {code: np.zeros_like(ml) if code == 0 else sweep(folder / f"dc_code{code}.raw")["i(vml)"] - background
               for code in codes}
    full = match(ml, np.full(len(ml), vdd))
    ratios = {code: keeper_ratio(current, full, ml, threshold) for code, current in keepers.items()}
    return ml, match, threshold, keepers, ratios


def fit_keeper(folder, vdd):
    groups, drop = [], None
    for weight in LEG_WEIGHTS:
        data = sweep(folder / f"dc_legs{weight}.raw")
        groups.append(data["i(vkp)"][::-1])
        drop = (vdd - data["v(kp)"])[::-1]
    unit = model.fit_unit_leg(groups, LEG_WEIGHTS)
    tables, grid = [], None
    for level in MISS_LEVELS:
        data = sweep(folder / f"dc_feedback_{round(level * 100)}.raw")
        kp, ml = data["v(kp)"], data["v(ml)"]
        columns = int(np.argmax(np.diff(kp) < 0)) + 1
        if columns < 2 or len(kp) % columns:
            raise MeasureError("the feedback sweep is not a whole grid")
        if grid is not None and not np.allclose(grid, (kp[:columns], ml[::columns])):
            raise MeasureError("the feedback sweeps lie on different grids")
        grid = (kp[:columns], ml[::columns])
        tables.append(data["i(vml)"].reshape(-1, columns))
    miss = np.array(MISS_LEVELS) * vdd
    fine = np.linspace(0.0, vdd, round(1 / TABLE_STEP) + 1)
    tables = [bilinear(table, grid[0], grid[1], fine) for table in tables]
    return model.Keeper(vdd, drop, unit, miss, fine, fine, np.array(tables))


def bilinear(table, kp, ml, fine):
    """A feedback table (one row an ml level, one column a kp level) carried onto the fine grid on both axes."""
    along_kp = np.array([np.interp(fine, kp, row) for row in table])
    return np.array([np.interp(fine, ml, column) for column in along_kp.T]).T


def fit_search(folder, vdd, match, keeper, transfer, threshold):
    """Segment and search parameters from the transient block runs."""
    half = vdd / 2
    block = Waves(raw.read(folder / "block_segment0.raw"))
    line = edge(block, "sl3", half, True)
    gate_delay, gate_tau = model.fit_gate_rise(block.time, block("v(xseg.xc3_g)"), vdd, line)
    start_level = block.at("v(xseg.ml)", line)
    ramp = Waves(raw.read(folder / "block_capacitance.raw"))
    capacitance = model.capacitance_curve(ramp.time, ramp("v(ml)"), -ramp("i(vml)"), keeper.ml)
    gate_coupling = model.fit_gate_coupling(block.time, block("v(xseg.ml)"), block("v(xseg.xc3_g)"), match,
                                            lambda v: np.interp(v, keeper.ml, capacitance), line, threshold)
    sense_tau = model.fit_sense_tau(block.time, block("v(xseg.ml)"), block("v(miss0)"), keeper.ml, transfer, vdd,
                                    line)
    output = {"segment0": edge(block, "match", half, False, line) - edge(block, "miss0", half, True, line)}
    segment = model.Segment(vdd, keeper.ml, capacitance, gate_coupling, match, keeper, transfer, threshold,
                            gate_delay, gate_tau, sense_tau)

    # T on the replica line, whose g rises sooner because the line carries no other g nodes
    timing = Waves(raw.read(folder / "block_timing.raw"))
    replica = edge(timing, "sl_far", half, True)
    timing_gate = model.fit_gate_rise(timing.time, timing("v(xt.xc3_g)"), vdd, replica)
    timing_tau = model.fit_sense_tau(timing.time, timing("v(xt.ml)"), timing("v(t_miss)"), keeper.ml, transfer, vdd,
                                     replica)
    timing_segment = replace(segment, gate_delay=timing_gate[0], gate_tau=timing_gate[1], sense_tau=timing_tau)
    timing_miss = edge(timing, "t_miss", half, True, replica)
    eval2 = edge(timing, "eval2_n", half, False, timing_miss)
    timer = eval2 - timing_miss
    stage_gate = edge(timing, "en", half, True, eval2) - eval2

    # a stage-2 segment on miss3, the far end of the word sense
    stage2 = Waves(raw.read(folder / "block_stage2.raw"))
    word_line = edge(stage2, "slb15", half, True)
    enable = edge(stage2, "en", half, True, word_line)
    share = start_level - stage2.at("v(xseg.ml)", enable)
    stage2_tau = model.fit_sense_tau(stage2.time, stage2("v(xseg.ml)"), stage2("v(miss3)"), keeper.ml, transfer,
                                     vdd, enable)
    stage2_segment = replace(segment, sense_tau=stage2_tau)
    sensed = edge(stage2, "miss3", half, True, enable)
    output["stage2"] = edge(stage2, "match", half, False, sensed) - sensed
    pure = stage2_segment.discharge(0, stage2.at("v(xseg.ml)", enable), 0.0, EVALUATION, gate=lambda _: vdd)
    if pure is None:
        raise MeasureError("the model's stage-2 segment holds at code 0")
    footer = (sensed - enable) - pure
    return model.Search(segment, timing_segment, stage2_segment, start_level, timing.at("v(xt.ml)", replica),
                        EVAL_RISE + EVALUATION - word_line, output, timer, stage_gate, footer, share,
                        word_line - replica)


def ripple_at(vdd):
    def ripple(t):
        if t <= RIPPLE_START:
            return 0.0
        return -RIPPLE * vdd * np.sin(2 * np.pi * RIPPLE_FREQUENCY * (t - RIPPLE_START))
    return ripple


def droop_of(time, ml, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.interp(start, time, ml) - ml[inside].min())


def fit_droop(folder, vdd, segment):
    """Supply coupling and net leakage of an all-match segment with its keeper off, from the runs without and
    with ripple. The leakage is taken once the search lines have settled, and is zero before."""
    still = Waves(raw.read(folder / "block_droop.raw"))
    rippled = Waves(raw.read(folder / "block_ripple.raw"))
    start = PRE_FALL + EDGE
    settled = EVAL_RISE + EDGE + 0.5e-9
    times, currents = model.fit_leakage(still.time, still("v(xseg.ml)"), segment.capacitance, settled,
                                        DROOP_STOP)
    coupling = model.fit_coupling(rippled.time, rippled("v(xseg.ml)"), np.interp(rippled.time, still.time,
                                  still("v(xseg.ml)")), ripple_at(vdd), RIPPLE_START, DROOP_STOP)

    def leakage(t):
        return float(np.interp(t, times, currents, left=0.0))
    return coupling, leakage, droop_of(still.time, still("v(xseg.ml)"), start, DROOP_STOP), currents


def transistor_delays(folder, vdd):
    delays = {}
    for search, setting in SEARCHES.items():
        delays[search] = [line_delay(Waves(raw.read(folder / f"fixture_{search}_code{code}.raw")),
                                     setting["line"], vdd, STOP) for code in range(CODES)]
    return delays


def mismatch_margins(folder, header, vdd, code, segment, coupling, leakage):
    """Discharge and hold margins at code over the fixed-seed mismatch set of the match deck: the keeper's
    share of the match current below one, and the droop below the swing to the sense threshold."""
    sample_codes = (0, code) if code else (0,)
    discharge, hold = [], []
    for seed in MISMATCH_SEEDS:
        place = folder / f"mismatch{seed}"
        place.mkdir(exist_ok=True)
        (place / "header.spice").write_text(mismatch_header(header, seed))
        run_deck(place, "match", match_deck(place / "header.spice", folder / "probe.spice", vdd, SAMPLE_LEVELS,
                                            sample_codes))
        ml, _, threshold, keepers, ratios = dc_currents(place, vdd, SAMPLE_LEVELS, sample_codes)
        discharge.append(1 - ratios[code])
        curve = np.interp(segment.keeper.ml, ml, keepers[code])
        _, levels = segment.droop(curve, leakage, coupling, ripple_at(vdd), PRE_FALL + EDGE, DROOP_STOP)
        hold.append((levels.min() - threshold) / vdd)
    return discharge, hold


def nanoseconds(value):
    return None if value is None else value * 1e9


def main():
    started = time.monotonic()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"the bench's environment is incomplete: {error}") from None

    # block runs and the fixture
    probe = folder / "probe.spice"
    probe.write_text(probe_netlist(netlist))
    decks = {"match": match_deck(header, probe, vdd), "keeper": keeper_deck(header, probe, vdd),
             "capacitance": capacitance_deck(header, probe, vdd),
             "segment0": segment0_deck(header, netlist, vdd), "timing": timing_deck(header, netlist, vdd),
             "stage2": stage2_deck(header, netlist, vdd), "droop": droop_deck(header, netlist, vdd, False),
             "ripple": droop_deck(header, netlist, vdd, True),
             "fixture": fixture_deck(header, netlist, vdd)}
    for name, text in decks.items():
        run_deck(folder, name, text)

    # fit
    ml, match, threshold, _, by_code = dc_currents(folder, vdd)
    ratios = [by_code[code] for code in range(CODES)]
    keeper = fit_keeper(folder, vdd)
    transfer = np.interp(keeper.ml, ml, sweep(folder / "dc_code0.raw")["v(miss)"])
    search = fit_search(folder, vdd, match, keeper, transfer, threshold)
    segment = search.segment
    coupling, leakage, block_droop, leakage_currents = fit_droop(folder, vdd, segment)

    # model
    ripple = ripple_at(vdd)
    modelled = {"segment0": [search.segment0(code) for code in range(CODES)],
                "stage2": [search.stage2(code) for code in range(CODES)]}
    droops = []
    for code in range(CODES):
        times, levels = segment.droop(segment.static(code), leakage, coupling, ripple, PRE_FALL + EDGE, DROOP_STOP)
        droops.append((times, levels))
    holds = [levels.min() > threshold for _, levels in droops]
    found = model.window(holds, [delay is not None for delay in modelled["stage2"]])
    if found is None:
        raise MeasureError("no keeper code passes in the model")
    trimmed = (found[0] + found[1]) // 2
    droop_times, droop_levels = droops[trimmed]
    droop = float(droop_levels[0] - droop_levels.min())

    # against transistors
    measured = transistor_delays(folder, vdd)
    codes = model.compared_codes(ratios, COMPARE_RATIO)
    above = [code for code in range(CODES) if code not in codes]
    error = max(model.delay_error(modelled[search_name], measured[search_name], codes) for search_name in SEARCHES)
    disagreements = sum(len(model.hold_disagreements(modelled[search_name], measured[search_name], above))
                        for search_name in SEARCHES)

    # sense-error probability of a full table, kit mismatch over a fixed-seed set of block runs
    discharge, hold = mismatch_margins(folder, header, vdd, trimmed, segment, coupling, leakage)
    probability_log10 = model.table_error_log10([discharge, hold], TABLE_SEGMENTS)

    figures = {"delay_error_pct": error, "compared_codes": len(codes), "hold_disagreements": disagreements,
               "code_trimmed": trimmed, "window_low": found[0], "window_high": found[1],
               "droop_mv": droop * 1e3, "droop_code0_mv": float(droops[0][1][0] - droops[0][1].min()) * 1e3,
               "droop_block_code0_mv": block_droop * 1e3,
               "table_error_log10": probability_log10,
               "discharge_margin_mean": float(np.mean(discharge)), "discharge_margin_sigma": float(np.std(discharge, ddof=1)),
               "hold_margin_mean": float(np.mean(hold)), "hold_margin_sigma": float(np.std(hold, ddof=1)),
               "ml_capacitance_ff": float(segment.capacitance((vdd + threshold) / 2)) * 1e15,
               "gate_coupling_ff": segment.gate_coupling * 1e15, "sense_threshold_v": threshold,
               "match_current_ua": match.at(threshold, vdd) * 1e6,
               "unit_leg_ua": float(np.interp(vdd / 4, keeper.drop, keeper.unit)) * 1e6,
               "gate_delay_ps": segment.gate_delay * 1e12, "gate_tau_ps": segment.gate_tau * 1e12,
               "timing_gate_delay_ps": search.timing.gate_delay * 1e12,
               "timing_gate_tau_ps": search.timing.gate_tau * 1e12,
               "sense_tau_ps": segment.sense_tau * 1e12,
               "timing_sense_tau_ps": search.timing.sense_tau * 1e12,
               "stage2_sense_tau_ps": search.stage2_segment.sense_tau * 1e12, "timer_ns": search.timer * 1e9,
               "stage_gate_ns": search.stage_gate * 1e9, "footer_ns": search.footer * 1e9,
               "share_mv": search.share * 1e3, "line_skew_ps": search.line_skew * 1e12,
               "output_segment0_ns": search.output_delay["segment0"] * 1e9,
               "output_stage2_ns": search.output_delay["stage2"] * 1e9,
               "supply_coupling": coupling, "leakage_na": float(np.mean(leakage_currents)) * 1e9,
               "leakage_end_na": float(leakage_currents[-1]) * 1e9}
    for code in range(CODES):
        figures[f"keeper_ratio_code{code}"] = ratios[code]
        for search_name in SEARCHES:
            for side, values in (("model", modelled), ("transistor", measured)):
                if values[search_name][code] is not None:
                    figures[f"{search_name}_code{code}_{side}_ns"] = values[search_name][code] * 1e9
    figures["run_s"] = time.monotonic() - started

    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "vdd": vdd, "compared_codes": codes,
              "parameters": {name: value for name, value in figures.items() if not re.search(r"code\d", name)},
              "keeper_ratio": ratios, "leakage_na": [current * 1e9 for current in leakage_currents],
              "delays_ns": {search_name: {"model": [nanoseconds(d) for d in modelled[search_name]],
                                          "transistor": [nanoseconds(d) for d in measured[search_name]]}
                            for search_name in SEARCHES},
              "droop": {"code": trimmed, "time_ns": list(droop_times[::10] * 1e9),
                        "ml_v": list(droop_levels[::10])}}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, model.ModelError, raw.RawError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
