import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
CASES = ROOT / "tests" / "cases"
PARSE = ROOT / "flow" / "report_parse.tcl"
UNCLOCKED_PATCH = ROOT / "tests" / "faults" / "clk_cnt_unclocked.patch"
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def corner(name):
    return flow.parse_corner(flow.read_text(CASES / name), name)


def clean_reports():
    return {name: corner(f"flow_{name}.rpt") for name in ("slow", "fast", "typical")}


def test_corner_report_values():
    slow = corner("flow_slow.rpt")
    assert slow["corner"] == "slow"
    assert slow["rcx_rules"] == "rules.openrcx.sky130A.max.calibre"
    assert slow["setup_slack_ns"] == pytest.approx(0.412, rel=1e-9, abs=0)
    assert slow["hold_slack_ns"] == pytest.approx(0.231, rel=1e-9, abs=0)
    assert slow["max_capacitance_violations"] == 1
    assert slow["antenna_violations"] == 2
    assert slow["cells"] == 2300
    assert slow["utilisation_pct"] == pytest.approx(38.5, rel=1e-9, abs=0)
    assert slow["power_mw"] == pytest.approx(1.09, rel=1e-9, abs=0)
    assert slow["leakage_power_uw"] == pytest.approx(13.2, rel=1e-9, abs=0)


def test_clean_report_counts_are_zero():
    for report in clean_reports().values():
        assert all(report[key] == 0 for key in flow.CHECKS)
    assert flow.check_failures(clean_reports()) == []


def test_counts_keep_their_keys():
    counts = corner("flow_counts.rpt")
    assert [counts[key] for key in flow.CHECKS] == [1, 2, 3, 4, 5]
    assert flow.CHECKS == ("unclocked_registers", "unconstrained_endpoints", "other_constraint_warnings",
                           "unannotated_nets", "unpowered_instances")


def test_every_count_that_is_not_zero_fails_with_its_corner():
    reports = clean_reports()
    reports["fast"] = corner("flow_counts.rpt")
    assert flow.check_failures(reports) == [
        "unclocked_registers 1 at fast", "unconstrained_endpoints 2 at fast", "other_constraint_warnings 3 at fast",
        "unannotated_nets 4 at fast", "unpowered_instances 5 at fast"]


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_largest_count_is_taken_in_either_order(order):
    reports = {"slow": corner("flow_slow.rpt"), "fast": corner("flow_counts.rpt")}
    reports = {name: reports[name] for name in order}
    assert flow.largest(reports, "unpowered_instances") == (5, "fast")
    assert flow.largest(reports, "power_mw") == (pytest.approx(1.42, rel=1e-9, abs=0), "fast")


def test_negative_slack_keeps_its_sign():
    assert corner("flow_fast.rpt")["hold_slack_ns"] == pytest.approx(-0.087, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_is_taken_in_either_order(order):
    reports = {name: corner(f"flow_{name}.rpt") for name in order}
    assert flow.worst(reports, "setup_slack_ns") == (pytest.approx(0.412, rel=1e-9, abs=0), "slow")
    assert flow.worst(reports, "hold_slack_ns") == (pytest.approx(-0.087, rel=1e-9, abs=0), "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_violations_add_drc_antenna_once_and_every_corner_limit(order):
    reports = {name: corner(f"flow_{name}.rpt") for name in order}
    assert flow.violations(reports, 5) == 5 + 2 + 1 + 3
    reports["slow"]["max_fanout_violations"] = 4
    reports["fast"]["antenna_violations"] = 6
    assert flow.violations(reports, 5) == 5 + 6 + 1 + 3 + 4


def test_route_violations_reads_the_last_iteration():
    assert flow.route_violations(flow.read_text(CASES / "flow_route.log")) == 5


@pytest.mark.parametrize("name", ["flow_garbled.rpt", "flow_unconstrained.rpt", "flow_no_hold.rpt",
                                  "flow_no_unclocked.rpt", "flow_garbled_count.rpt"])
def test_garbled_or_incomplete_report_fails(name):
    with pytest.raises(flow.BenchError):
        corner(name)


@pytest.mark.parametrize("line, message", [
    ("corner fast", "corner is given twice"),
    ("power_mw 1.3", "power_mw is given twice"),
    ("corner typical extra", "expected 'key value'"),
    ("slack_ns 0.1", "unknown key slack_ns"),
    ("max_slew_violations -1", "is not a count"),
    ("setup_slack_ns nan", "setup_slack_ns is nan"),
    ("hold_slack_ns 0.1x", "is not a number"),
    ("unclocked_registers 2.0", "is not a count"),
    ("unpowered_instances -1", "is not a count"),
    ("power_mw 0", "is no power"),
    ("power_mw -1.2", "is no power"),
    ("leakage_power_uw 0", "is no power"),
])
def test_bad_lines_fail(line, message):
    # each bad line replaces its key's line in a whole report, or is added where the key is already given
    text = flow.read_text(CASES / "flow_typical.rpt")
    key = line.split()[0]
    lines = [line if known.split()[:1] == [key] else known for known in text.splitlines()]
    if line not in lines or message.endswith("given twice"):
        lines.append(line)
    with pytest.raises(flow.BenchError, match=message):
        flow.parse_corner("\n".join(lines) + "\n")


@pytest.mark.parametrize("value", ["0", "-0.5"])
def test_report_without_power_fails(value):
    text = flow.read_text(CASES / "flow_typical.rpt").replace("power_mw 1.2500", f"power_mw {value}")
    with pytest.raises(flow.BenchError, match="no power"):
        flow.parse_corner(text)


def test_missing_report_fails():
    with pytest.raises(flow.BenchError):
        flow.read_text(CASES / "flow_absent.rpt")


@pytest.mark.parametrize("text", ["", "[INFO DRT-0199]   Number of violations = many.\n"])
def test_route_log_without_a_count_fails(text):
    with pytest.raises(flow.BenchError):
        flow.route_violations(text)


def test_garbled_route_log_case_fails():
    with pytest.raises(flow.BenchError):
        flow.route_violations(flow.read_text(CASES / "flow_route_garbled.log"))


def test_no_corners_fails():
    with pytest.raises(flow.BenchError):
        flow.worst({}, "setup_slack_ns")
    with pytest.raises(flow.BenchError):
        flow.largest({}, "unclocked_registers")
    with pytest.raises(flow.BenchError):
        flow.check_failures({})


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_clean_run_passes_with_its_figures(capsys):
    reports = {"slow": corner("flow_slow.rpt"), "fast": corner("flow_fast.rpt"), "typical": corner("flow_typical.rpt")}
    reports["fast"]["hold_slack_ns"] = 0.05
    # the typical corner gives power only, so its slack and limits stay out of the timing figures
    reports["typical"].update(setup_slack_ns=0.01, hold_slack_ns=0.02, max_slew_violations=7)
    assert flow.finish(reports, 0) == 0
    output = capsys.readouterr()
    assert output.err == ""
    assert figures(output.out) == {
        "setup_slack_ns": "0.4120", "hold_slack_ns": "0.0500", "violations": "6",
        "unclocked_registers": "0", "unconstrained_endpoints": "0", "other_constraint_warnings": "0",
        "unannotated_nets": "0", "unpowered_instances": "0",
        "power_mw": "1.2500", "leakage_power_uw": "0.820"}


def test_check_counts_of_the_power_corner_count(capsys):
    reports = clean_reports()
    reports["typical"]["unpowered_instances"] = 3
    assert flow.finish(reports, 0) == 1
    output = capsys.readouterr()
    assert figures(output.out)["unpowered_instances"] == "3"
    assert "unpowered_instances 3 at typical" in output.err


def test_missing_corner_fails():
    with pytest.raises(flow.BenchError):
        flow.finish({"slow": corner("flow_slow.rpt"), "fast": corner("flow_fast.rpt")}, 0)


def test_run_without_the_clk_cnt_clock_fails(capsys):
    # cut from the flow bench's run on the planted copy of the SDC without the clk_cnt clock
    unclocked = corner("flow_unclocked_slow.rpt")
    assert unclocked["unclocked_registers"] == 33
    assert unclocked["setup_slack_ns"] > 0
    reports = {"slow": unclocked, "fast": corner("flow_fast.rpt"), "typical": corner("flow_typical.rpt")}
    assert flow.finish(reports, 0) == 1
    output = capsys.readouterr()
    assert figures(output.out)["unclocked_registers"] == "33"
    assert "unclocked_registers 33 at slow" in output.err


def tcl(script, folder):
    """Runs script in tclsh after the report readers: its exit code, standard output and errors."""
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not on PATH")
    path = folder / "script.tcl"
    path.write_text(f"source {{{PARSE}}}\n{script}\n")
    result = subprocess.run([tclsh, str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout.strip(), result.stderr


def case_text(name):
    return f"set file [open {{{CASES / name}}}]; set text [read $file]; close $file"


def test_check_setup_counts_of_the_unclocked_run(tmp_path):
    code, out, err = tcl(case_text("flow_check_setup_unclocked.txt") + "\nputs [check_setup_counts $text 0]", tmp_path)
    assert code == 0, err
    assert out == "unclocked_registers 33 unconstrained_endpoints 32 other_constraint_warnings 1"


def test_clean_check_setup_counts_zero(tmp_path):
    code, out, err = tcl("puts [check_setup_counts {} 1]", tmp_path)
    assert code == 0, err
    assert out == "unclocked_registers 0 unconstrained_endpoints 0 other_constraint_warnings 0"


@pytest.mark.parametrize("script, message", [
    ("check_setup_counts {} 0", "found something but printed no finding"),
    (case_text("flow_check_setup_unclocked.txt") + "\ncheck_setup_counts $text 1", "returned clean with 3 findings"),
    ("check_setup_counts {Warning: There are 2 unclocked register/latch pins.\n  a/CLK\n} 0",
     "counts 2 for unclocked_registers but lists 1"),
    ("check_setup_counts {Warning: There are two unclocked register/latch pins.\n  a/CLK\n  b/CLK\n} 0",
     "line not understood"),
    ("check_setup_counts {Warning: There is 1 odd thing.\n  a\n} 0", "finding not understood"),
    ("check_setup_counts {something else\n} 0", "line not understood"),
    ("check_setup_counts {} yes", "check_setup returned 'yes'"),
])
def test_garbled_check_setup_fails(script, message, tmp_path):
    code, out, err = tcl(script, tmp_path)
    assert code != 0
    assert message in err


def test_unannotated_drivers_of_a_run(tmp_path):
    code, out, err = tcl(case_text("flow_annotation.txt") + "\nset names [unannotated_drivers $text]\n"
                         "puts [llength $names]; puts [lindex $names 0]", tmp_path)
    assert code == 0, err
    assert out.splitlines() == ["37", "pwdata[4]"]


def test_unannotated_drivers_whole_and_partial(tmp_path):
    code, out, err = tcl('puts [unannotated_drivers "Found 1 unannotated drivers.\\n a/X\\n'
                         'Found 2 partially unannotated drivers.\\n b/Y\\n c/Z\\n"]', tmp_path)
    assert code == 0, err
    assert out == "a/X b/Y c/Z"


@pytest.mark.parametrize("text, message", [
    ("", "gave no count of unannotated drivers"),
    ("Found 1 unannotated drivers.\\n a/X\\nFound 1 unannotated drivers.\\n b/X\\n"
     "Found 0 partially unannotated drivers.\\n", "counts unannotated drivers twice"),
    ("Found 1 unannotated drivers.\\n a/X\\n", "gave no count of partially unannotated drivers"),
    ("Found 2 unannotated drivers.\\n a/X\\nFound 0 partially unannotated drivers.\\n",
     "counts 2 unannotated drivers but lists 1"),
    ("Found 1 unannotated drivers.\\n a/X\\nFound O partially unannotated drivers.\\n", "line not understood"),
])
def test_garbled_annotation_report_fails(text, message, tmp_path):
    code, out, err = tcl(f'unannotated_drivers "{text}"', tmp_path)
    assert code != 0
    assert message in err


def test_power_total_of_a_run(tmp_path):
    code, out, err = tcl(case_text("flow_power.txt") + "\nputs [power_total $text]", tmp_path)
    assert code == 0, err
    internal, switching, leakage, total = (float(word) for word in out.split())
    assert internal == pytest.approx(6.28e-4, rel=1e-9, abs=0)
    assert switching == pytest.approx(2.03e-4, rel=1e-9, abs=0)
    assert leakage == pytest.approx(1.35e-5, rel=1e-9, abs=0)
    assert total == pytest.approx(8.44e-4, rel=1e-9, abs=0)


@pytest.mark.parametrize("edit, message", [
    (("Total ", "Sum "), "report_power gave no total"),
    (("8.44e-04 100.0%", "8.44e-O4 100.0%"), "'8.44e-O4' is not a power"),
    (("8.44e-04 100.0%", "1.69e-03 100.0%"), "not the sum of its parts"),
    (("8.44e-04 100.0%", "8.90e-04 100.0%"), "not the sum of its parts"),
    (("6.28e-04   2.03e-04", "-6.28e-04   2.03e-04"), "'-6.28e-04' is not a power"),
])
def test_garbled_power_report_fails(edit, message, tmp_path):
    text = flow.read_text(CASES / "flow_power.txt")
    assert edit[0] in text
    (tmp_path / "power.txt").write_text(text.replace(edit[0], edit[1]))
    code, out, err = tcl(f"set file [open {{{tmp_path / 'power.txt'}}}]; set text [read $file]; close $file\n"
                         "power_total $text", tmp_path)
    assert code != 0
    assert message in err


def test_unclocked_patch_removes_the_clk_cnt_clock(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    assert "deliberate test bug" in UNCLOCKED_PATCH.read_text().splitlines()[0].lower()
    (tmp_path / "flow").mkdir()
    shutil.copy(ROOT / "flow" / "pll_ctrl.sdc", tmp_path / "flow" / "pll_ctrl.sdc")
    result = subprocess.run(["patch", "-p1", "-i", str(UNCLOCKED_PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    planted = (tmp_path / "flow" / "pll_ctrl.sdc").read_text()
    assert "create_clock -name clk_cnt" not in planted
    assert "create_clock -name clk_ref" in planted
