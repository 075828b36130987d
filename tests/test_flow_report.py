import pytest

from tcam import flow_report as fr


def sta_report(setup, hold):
    return (
        "Startpoint: match[2] (input port clocked by clk)\n"
        "                                    -0.552   slack (VIOLATED)\n\n"
        f"worst slack max {setup}\n"
        f"worst slack min {hold}\n"
    )


def route_log(*counts):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for count in counts:
        lines.append("[INFO DRT-0195] Start 0th optimization iteration.")
        lines.append(f"[INFO DRT-0199]   Number of violations = {count}.")
    lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def drc_report(count):
    entry = ("violation type: Metal Spacing\n\tsrcs: net:net387\n"
             "\tbbox = (107.7100, 110.4600) - (108.0300, 110.5400) on Layer met1\n")
    return entry * count


def write_reports(folder, slow, fast, log, drc):
    paths = {}
    for name, text in (("slow", slow), ("fast", fast), ("log", log), ("drc", drc)):
        path = folder / name
        if text is not None:
            path.write_text(text)
        paths[name] = str(path)
    return paths


def test_setup_and_hold_of_one_report():
    assert fr.worst_slacks(sta_report("1.2500", "-0.0730")) == (1.25, -0.073)


def test_report_with_the_sides_swapped():
    text = "worst slack min 0.3000\nworst slack max 2.0000\n"
    assert fr.worst_slacks(text) == (2.0, 0.3)


@pytest.mark.parametrize("text", [
    "worst slack max 1.0000\n",
    "worst slack min 1.0000\n",
    "worst slack max INF\nworst slack min 0.1000\n",
    "worst slack max 1.0O00\nworst slack min 0.1000\n",
    "worst slack max 1.0000\nworst slack max 0.5000\nworst slack min 0.1000\n",
    "[ERROR STA-0001] cannot read liberty\nworst slack max 1.0000\nworst slack min 0.1000\n",
    "",
])
def test_incomplete_or_garbled_timing_fails(text):
    with pytest.raises(fr.ReportError):
        fr.worst_slacks(text)


def test_worst_of_both_corners_in_both_orders(tmp_path):
    first = write_reports(tmp_path, sta_report("0.4000", "0.9000"), sta_report("2.1000", "0.0500"),
                          route_log(12, 0), "")
    values = fr.figures(first["slow"], first["fast"], first["log"], first["drc"])
    assert values["setup_slack_ns"] == pytest.approx(0.4)
    assert values["hold_slack_ns"] == pytest.approx(0.05)

    second = write_reports(tmp_path, sta_report("2.1000", "0.0500"), sta_report("0.4000", "0.9000"),
                           route_log(12, 0), "")
    values = fr.figures(second["slow"], second["fast"], second["log"], second["drc"])
    assert values["setup_slack_ns"] == pytest.approx(0.4)
    assert values["hold_slack_ns"] == pytest.approx(0.05)


def test_negative_slack_is_kept_negative(tmp_path):
    paths = write_reports(tmp_path, sta_report("-0.8700", "0.2000"), sta_report("0.6600", "-0.2900"),
                          route_log(0), "")
    values = fr.figures(paths["slow"], paths["fast"], paths["log"], paths["drc"])
    assert values["setup_slack_ns"] == pytest.approx(-0.87)
    assert values["hold_slack_ns"] == pytest.approx(-0.29)


def test_final_route_count_is_the_last():
    assert fr.route_violations(route_log(286, 58, 4, 0), "") == 0
    assert fr.route_violations(route_log(0, 2), drc_report(2)) == 2


def test_route_count_must_match_the_report():
    with pytest.raises(fr.ReportError):
        fr.route_violations(route_log(286, 2), "")
    with pytest.raises(fr.ReportError):
        fr.route_violations(route_log(0), drc_report(1))


def test_unfinished_or_missing_route_fails():
    with pytest.raises(fr.ReportError):
        fr.route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "")
    with pytest.raises(fr.ReportError):
        fr.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_missing_report_file_fails(tmp_path):
    paths = write_reports(tmp_path, sta_report("1.0", "0.1"), None, route_log(0), "")
    with pytest.raises(fr.ReportError):
        fr.figures(paths["slow"], paths["fast"], paths["log"], paths["drc"])


def test_command_prints_figures_and_fails_without_reports(tmp_path, capsys):
    paths = write_reports(tmp_path, sta_report("0.4000", "0.9000"), sta_report("2.1000", "0.0500"),
                          route_log(3, 0), "")
    arguments = ["--slow", paths["slow"], "--fast", paths["fast"], "--route-log", paths["log"], "--drc", paths["drc"]]
    assert fr.main(arguments) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.4000",
        "hold_slack_ns = 0.0500",
        "route_violations = 0",
    ]
    assert fr.main(["--slow", str(tmp_path / "none"), "--fast", paths["fast"],
                    "--route-log", paths["log"], "--drc", paths["drc"]]) == 1
