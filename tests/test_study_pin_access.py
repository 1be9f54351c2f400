# Pin-access probe report and Liberty

import shutil
from pathlib import Path

import pytest

from study.pin_access import probe_liberty, report
from study.pin_access.probe_liberty import LibertyError
from study.pin_access.report import ReportError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "pin_access"
GLOBAL_LOG = report.LOGS / "5_1_grt.log"
DETAILED_LOG = report.LOGS / "5_2_route.log"
DRC = report.REPORTS / "6_drc.lyrdb"

DETAILED_TIME = "[INFO DRT-0267] cpu time = 00:15:07, elapsed time = 00:08:08, memory = 164.92 (MB), peak = 165.52 (MB)"

COMMIT = "0e095c746bee47a52fad98449b63a2e74d28b3c1"

ITEM = """\
  <item>
   <tags/>
   <category>'{rule}'</category>
   <cell>pin_access_probe</cell>
   <multiplicity>1</multiplicity>
   <values>
    <value>polygon: (0,0;0,120.96;190.56,120.96;190.56,0)</value>
   </values>
  </item>
"""


def database(*rules):
    items = "".join(ITEM.format(rule=rule) for rule in rules)
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <top-cell>pin_access_probe</top-cell>\n'
            f" <items>\n{items} </items>\n</report-database>\n")


@pytest.fixture
def run(tmp_path):
    """A run folder laid out as the probe's, from the logs in the cases folder."""
    for case, target in (("global_route.txt", GLOBAL_LOG), ("detailed_route.txt", DETAILED_LOG)):
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, tmp_path / target)
    (tmp_path / DRC).parent.mkdir(parents=True)
    (tmp_path / DRC).write_text(database())
    (tmp_path / "run_seconds").write_text("1234\n")
    (tmp_path / "inputs").mkdir()
    (tmp_path / "inputs" / "sources").write_text("/home/user/tessera-cml/lef/tessera_cml.lef /home/user/tessera-cml/build/gds\n")
    (tmp_path / "inputs" / "commit").write_text(COMMIT + "\n")
    (tmp_path / "inputs" / "changes").write_text("")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new))


def test_known_times_are_read(run):
    lines, totals = report.report(run)
    print("\n".join(lines))
    assert totals == {"global routing": (616, 1038), "detailed routing": (488, 907)}
    assert "5_2_route.log:32: 0 router violations after the last iteration" in lines
    assert "6_drc.lyrdb: 0 markers of the platform's KLayout DRC deck" in lines
    assert lines[0] == "inputs: /home/user/tessera-cml/lef/tessera_cml.lef and the GDS in /home/user/tessera-cml/build/gds"
    assert lines[1] == "tree: commit 0e095c7, uncommitted changes: none"
    assert lines[-1] == "whole probe run: 1234 s elapsed"


def test_main_prints_the_report_and_fails_without_output(run, capsys):
    assert report.main([str(run)]) == 0
    assert "global routing pin access: 616 s elapsed, 1038 s cpu" in capsys.readouterr().out
    (run / DETAILED_LOG).unlink()
    assert report.main([str(run)]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert "cannot read" in captured.err


@pytest.mark.parametrize("target", [GLOBAL_LOG, DETAILED_LOG, DRC, Path("run_seconds"), Path("inputs/sources"),
                                    Path("inputs/commit"), Path("inputs/changes")])
def test_missing_file_fails(run, target):
    (run / target).unlink()
    with pytest.raises(ReportError, match="cannot read"):
        report.report(run)


@pytest.mark.parametrize("log, old, new, message", [
    (DETAILED_LOG, "elapsed time = 00:08:08", "elapsed time = 00:08:0x", "no DRT-0267 time line"),
    (DETAILED_LOG, DETAILED_TIME + "\n", "", "no DRT-0267 time line"),
    (GLOBAL_LOG, "[INFO DRT-0166] Complete pin access.\n", "", "never completes"),
    (GLOBAL_LOG, "#unique  instances     = 20\n", "", "no line"),
    (GLOBAL_LOG, "#stdCellPinNoAp        = 0\n", "#stdCellPinNoAp        = none\n", "no line"),
    (GLOBAL_LOG, "[INFO DRT-0165] Start pin access.\n", "", "no line"),
    (DETAILED_LOG, "[INFO DRT-0198] Complete detail routing.\n", "", "no line"),
    (DETAILED_LOG, "Number of violations = 0.", "Number of violations = O.", "cannot read the violation count"),
], ids=["garbled elapsed time", "no time line", "no end line", "no unique count", "garbled no-access count",
        "no start line", "no routing end line", "garbled violation count"])
def test_garbled_or_missing_line_fails(run, log, old, new, message):
    edit(run / log, old, new)
    with pytest.raises(ReportError, match=message):
        report.report(run)


@pytest.mark.parametrize("text", ["", "-1", "12.5"])
def test_garbled_run_seconds_fail(run, text):
    (run / "run_seconds").write_text(text)
    with pytest.raises(ReportError, match="is no whole number"):
        report.report(run)


def test_uncommitted_inputs_are_listed(run):
    (run / "inputs" / "changes").write_text(" M lef/tessera_cml.lef\n M tessera/layout/body.py\n")
    lines, _ = report.report(run)
    assert lines[1] == "tree: commit 0e095c7, uncommitted changes: lef/tessera_cml.lef, tessera/layout/body.py"


@pytest.mark.parametrize("name, text, message", [
    ("commit", "0e095c7\n", "is no commit"),
    ("commit", "", "is no commit"),
    ("changes", "lef/tessera_cml.lef\n", "cannot read"),
    ("sources", "/home/user/tessera-cml/lef/tessera_cml.lef\n", "expected the LEF and the GDS folder"),
], ids=["short commit", "empty commit", "garbled change", "no GDS folder"])
def test_garbled_inputs_record_fails(run, name, text, message):
    (run / "inputs" / name).write_text(text)
    with pytest.raises(ReportError, match=message):
        report.report(run)


def test_markers_are_counted_by_rule(run):
    (run / DRC).write_text(database("M2.b", "M1.j/k", "M2.b"))
    lines, _ = report.report(run)
    assert "6_drc.lyrdb: 3 markers of the platform's KLayout DRC deck (M1.j/k 1, M2.b 2)" in lines


@pytest.mark.parametrize("text, message", [
    ("", "not a KLayout report database"),
    (database("M2.b")[:-30], "not a KLayout report database"),
    (database().replace(" <items>\n </items>\n", ""), "with items"),
    (database("M2.b").replace("'M2.b'", ""), "has no rule"),
], ids=["empty", "cut short", "no items", "marker without rule"])
def test_garbled_drc_database_fails(run, text, message):
    (run / DRC).write_text(text)
    with pytest.raises(ReportError, match=message):
        report.report(run)


def test_time_just_past_a_minute_fails(run):
    edit(run / GLOBAL_LOG, "elapsed time = 00:10:16", "elapsed time = 00:59:59")
    _, totals = report.report(run)
    assert totals["global routing"][0] == 3599
    edit(run / GLOBAL_LOG, "elapsed time = 00:59:59", "elapsed time = 00:60:00")
    with pytest.raises(ReportError, match="no time of day"):
        report.report(run)


def test_start_inside_a_run_fails(run):
    edit(run / GLOBAL_LOG, "#scanned instances", "[INFO DRT-0165] Start pin access.\n#scanned instances")
    with pytest.raises(ReportError, match="starts again"):
        report.report(run)


@pytest.mark.parametrize("first, second", [("00:10:16", "00:00:05"), ("00:00:05", "00:10:16")])
def test_two_runs_in_one_log_add_up_in_either_order(run, first, second):
    text = (run / GLOBAL_LOG).read_text()
    start = text.index("[INFO DRT-0165]")
    end = text.index("Took 616 seconds")
    block = text[start:end]
    edit(run / GLOBAL_LOG, block, block.replace("00:10:16", first) + block.replace("00:10:16", second))
    lines, totals = report.report(run)
    print("\n".join(lines))
    assert totals["global routing"] == (621, 2076)
    entries = [line for line in lines if line.startswith("5_1_grt.log:")]
    assert len(entries) == 2
    assert f"pin access {report.seconds(*first.split(':'), 'case')} s elapsed" in entries[0]


@pytest.mark.parametrize("earlier, later", [(9, 0), (0, 9)])
def test_last_violation_count_counts_in_either_order(run, earlier, later):
    edit(run / DETAILED_LOG, "Number of violations = 8.", f"Number of violations = {earlier}.")
    edit(run / DETAILED_LOG, "Number of violations = 0.", f"Number of violations = {later}.")
    lines, _ = report.report(run)
    assert f"5_2_route.log:32: {later} router violations after the last iteration" in lines


def test_liberty_takes_size_and_pins_from_lef_and_cell_table(tmp_path):
    out = tmp_path / "probe.lib"
    probe_liberty.write(ROOT / "lef" / "tessera_cml.lef", ["tessera_buf_1", "tessera_mux2_1"], out)
    text = out.read_text()
    macros = probe_liberty.read_macros(ROOT / "lef" / "tessera_cml.lef")
    width, height = macros["tessera_buf_1"]["size"]
    assert f"area : {width * height:.4f};" in text
    for pin in ("A0", "A0_N", "A1", "A1_N", "S", "S_N", "Y", "Y_N", "VBN"):
        assert f"pin ({pin})" in text
    assert "timing (" not in text and "cell_rise" not in text


def small_lef(pins=("A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS"), size="SIZE 18.72 BY 7.56 ;"):
    body = "".join(f"  PIN {pin}\n  END {pin}\n" for pin in pins)
    return f"MACRO tessera_buf_1\n  CLASS CORE ;\n  {size}\n{body}END tessera_buf_1\n\nEND LIBRARY\n"


def test_liberty_area_is_the_lef_size(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(small_lef())
    probe_liberty.write(lef, ["tessera_buf_1"], tmp_path / "probe.lib")
    assert "area : 141.5232;" in (tmp_path / "probe.lib").read_text()


@pytest.mark.parametrize("text, cells, message", [
    (small_lef(), ["nokit_buf_1"], "no MACRO nokit_buf_1"),
    (small_lef(size="SIZE 18.72 7.56 ;"), ["tessera_buf_1"], "cannot read the size"),
    (small_lef(size="CLASS CORE ;"), ["tessera_buf_1"], "has no SIZE"),
    (small_lef(pins=("A", "A_N", "Y", "Y_N", "VDD", "VSS")), ["tessera_buf_1"], "differ from the cell table"),
], ids=["missing macro", "garbled size", "no size", "missing pin"])
def test_liberty_refuses_a_garbled_lef(tmp_path, text, cells, message):
    lef = tmp_path / "cells.lef"
    lef.write_text(text)
    with pytest.raises(LibertyError, match=message):
        probe_liberty.write(lef, cells, tmp_path / "probe.lib")
    with pytest.raises(LibertyError, match="cannot read"):
        probe_liberty.read_macros(tmp_path / "absent.lef")
