# Pin access check

import re
import sys
from pathlib import Path

import pytest

from weft import pinaccess

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LEF = ROOT / "lef" / "weft_ckmux2_2.lef"
SHORT_A0 = CASES / "weft_ckmux2_2_short_a0.lef"
CUT = CASES / "weft_ckmux2_2_cut.lef"
LOG = (CASES / "pinaccess_openroad_log.txt").read_text()
DONE = "[INFO DRT-0166] Complete pin access.\n"
TIME = "[INFO DRT-0267] cpu time = 00:00:37, elapsed time = 00:00:43, memory = 90.73 (MB), peak = 90.51 (MB)\n"
STAT = "21469 (openroad.bin) R 21465 21422 19764 0 -1 4194304 10983 0 2 0 {user} {system} 0 0 20 0 1 0 216106"


def row(master, pin, count, orient="N", instance="cell"):
    return {"instance": instance, "master": master, "orient": orient, "pin": pin, "net": "n", "count": count}


# Judgement on made-up counts

def test_one_access_point_passes_and_none_fails():
    rows = [row("weft_x", "A", 1), row("weft_x", "B", 0), row("sg13g2_mux2_2", "S", 0, instance="right")]
    bad = pinaccess.failures(rows, ["weft_x"])
    print("failures", bad)
    assert [entry["pin"] for entry in bad] == ["B"]


@pytest.mark.parametrize("counts, expected", [((4, 2), (2, "B")), ((2, 4), (2, "A"))])
def test_least_picks_the_smaller_in_either_order(counts, expected):
    rows = [row("weft_x", "A", counts[0]), row("weft_x", "B", counts[1])]
    assert pinaccess.least(rows)[("weft_x", "N")] == expected


def test_every_signal_pin_is_on_a_net():
    _, macros = pinaccess.read_lef(LEF)
    _, kit = pinaccess.read_lef(pinaccess.platform()["kit"])
    macros.update(kit)
    text = pinaccess.block_def("weft_ckmux2_2", macros, "FS", (0.48, 3.78))
    for instance, master in (("left", "sg13g2_dlhq_1"), ("cell", "weft_ckmux2_2"), ("right", "sg13g2_mux2_2")):
        for pin in pinaccess.signal_pins(macros[master]):
            assert f"( {instance} {pin} )" in text, f"{instance}/{pin} has no net"
    assert "( cell VDD )" not in text
    assert "FS ;" in text


def test_kit_only_block_holds_both_kit_cells_on_nets():
    _, kit = pinaccess.read_lef(pinaccess.platform()["kit"])
    text = pinaccess.block_def(None, kit, "N", (0.48, 3.78))
    print(text)
    assert "COMPONENTS 2 ;" in text and "- cell " not in text
    assert "DESIGN pinaccess_kit_N ;" in text
    for instance, master in (("left", "sg13g2_dlhq_1"), ("right", "sg13g2_mux2_2")):
        assert f"- {instance} {master} + PLACED" in text
        for pin in pinaccess.signal_pins(kit[master]):
            assert f"( {instance} {pin} )" in text, f"{instance}/{pin} has no net"
    width = round(kit["sg13g2_dlhq_1"]["size"][0] * 1000)
    assert f"- right sg13g2_mux2_2 + PLACED ( {width} 0 ) N ;" in text


# Reports and LEF files that cannot be read

@pytest.mark.parametrize("text", ["", "pin cell weft_x R0 A n 3\n",
                                  "pin cell weft_x R0 A n three\nend\n",
                                  "pin cell weft_x R90 A n 3\nend\n"])
def test_bad_report_is_refused(tmp_path, text):
    path = tmp_path / "report.txt"
    path.write_text(text)
    with pytest.raises(pinaccess.PinAccessError) as error:
        pinaccess.read_report(path)
    print(error.value)


def test_cut_lef_fails(tmp_path, capsys):
    assert pinaccess.main([str(CUT), "--out", str(tmp_path)]) == 2
    assert "has no END LIBRARY line" in capsys.readouterr().err


def test_missing_lef_fails(tmp_path, capsys):
    assert pinaccess.main([str(tmp_path / "weft_none.lef"), "--out", str(tmp_path)]) == 2
    assert "does not exist" in capsys.readouterr().err


# CPU time of pin_access from made-up logs

def test_log_case_gives_both_figures():
    time = pinaccess.cpu_time(LOG, 100)
    print(time)
    assert time == {"ticks": 3718, "rate": 100, "proc": pytest.approx(37.18), "log": 37}


def test_log_time_counts_hours_and_minutes():
    assert pinaccess.log_seconds(LOG.replace("cpu time = 00:00:37", "cpu time = 01:02:03")) == 3723


@pytest.mark.parametrize("change", [
    ("no DRT-0267", TIME, ""),
    ("garbled seconds", "00:00:37, elapsed", "00:00:3x, elapsed"),
    ("seconds past 59", "00:00:37, elapsed", "00:00:60, elapsed"),
    ("minutes past 59", "00:00:37, elapsed", "00:60:00, elapsed"),
    ("a line between", DONE, DONE + "[INFO DRT-0084]   Complete 1 groups.\n"),
    ("no pin-access run", DONE + TIME, ""),
    ("two pin-access runs", DONE + TIME, DONE + TIME + DONE + TIME),
], ids=lambda change: change[0])
def test_log_without_one_readable_time_fails(change):
    _, old, new = change
    assert old in LOG
    with pytest.raises(pinaccess.PinAccessError) as error:
        pinaccess.log_seconds(LOG.replace(old, new))
    print(error.value)


def test_log_ending_at_drt_0166_fails():
    with pytest.raises(pinaccess.PinAccessError, match="no readable DRT-0267"):
        pinaccess.log_seconds(LOG.split(TIME)[0])


def test_stat_reads_fields_14_and_15():
    assert pinaccess.stat_ticks(STAT.format(user=3731, system=12)) == 3743
    assert pinaccess.stat_ticks(STAT.format(user=12, system=3731).replace("(openroad.bin)", "(a (b) c)")) == 3743


@pytest.mark.parametrize("line", [
    "",
    STAT.format(user=3731, system=12).replace("(openroad.bin)", "openroad.bin"),
    STAT.format(user=3731, system=12).replace("21469 (", "x ("),
    STAT.format(user="37x1", system=12),
    STAT.format(user=3731, system="-12"),
    " ".join(STAT.format(user=3731, system=12).split()[:13]),
])
def test_garbled_stat_line_fails(line):
    with pytest.raises(pinaccess.PinAccessError) as error:
        pinaccess.stat_ticks(line)
    print(error.value)


def stat_lines(text):
    return [line for line in text.splitlines(keepends=True) if line.startswith("pinaccess: stat")]


@pytest.mark.parametrize("case", ["no before", "no after", "two before", "two after", "fewer ticks after"])
def test_log_without_one_pair_of_stat_lines_fails(case):
    before, after = stat_lines(LOG)
    text = {
        "no before": LOG.replace(before, ""),
        "no after": LOG.replace(after, ""),
        "two before": LOG.replace(before, before * 2),
        "two after": LOG + after,
        "fewer ticks after": LOG.replace(" 3731 12 ", " 18 6 "),
    }[case]
    with pytest.raises(pinaccess.PinAccessError) as error:
        pinaccess.proc_ticks(text)
    print(error.value)


@pytest.mark.parametrize("seconds, passes", [(35.99, False), (36.0, True), (39.0, True), (39.01, False)])
def test_figures_agree_within_one_second_of_the_whole_second(seconds, passes):
    if passes:
        pinaccess.agree(seconds, 37)
    else:
        with pytest.raises(pinaccess.PinAccessError, match="apart"):
            pinaccess.agree(seconds, 37)


def test_disagreeing_figures_fail():
    with pytest.raises(pinaccess.PinAccessError, match="apart"):
        pinaccess.cpu_time(LOG, 50)


@pytest.mark.parametrize("rate", [0, -100, None, "100", 100.0])
def test_bad_tick_rate_fails(rate):
    with pytest.raises(pinaccess.PinAccessError, match="tick rate"):
        pinaccess.cpu_time(LOG, rate)


# Own cost of each cell

def timed(cell, orient, seconds):
    return {"cell": cell, "orient": orient, "ticks": round(seconds * 100), "rate": 100, "proc": seconds,
            "log": int(seconds)}


@pytest.mark.parametrize("kit_n, kit_fs", [(1.0, 2.5), (2.5, 1.0)])
def test_own_cost_takes_the_kit_block_of_the_same_orientation(kit_n, kit_fs):
    times = [timed(None, "N", kit_n), timed(None, "FS", kit_fs),
             timed("weft_x", "N", 10.0), timed("weft_x", "FS", 10.0)]
    costs = {cost["orient"]: cost for cost in pinaccess.own_costs(times)}
    print(costs)
    assert costs["N"]["own"] == pytest.approx(10.0 - kit_n)
    assert costs["FS"]["own"] == pytest.approx(10.0 - kit_fs)
    assert costs["N"]["ratio"] == pytest.approx((10.0 - kit_n) / kit_n)
    assert costs["FS"]["ratio"] == pytest.approx((10.0 - kit_fs) / kit_fs)


@pytest.mark.parametrize("order", [("weft_a", "weft_b"), ("weft_b", "weft_a")])
def test_costliest_picks_the_greatest_own_cost_in_either_order(order):
    seconds = {"weft_a": 38.5, "weft_b": 2.0}
    times = [timed(None, "N", 1.0)] + [timed(cell, "N", seconds[cell]) for cell in order]
    worst = pinaccess.costliest(pinaccess.own_costs(times))
    assert (worst["cell"], worst["own"]) == ("weft_a", pytest.approx(37.5))


@pytest.mark.parametrize("times", [
    [timed(None, "N", 1.0), timed("weft_x", "FS", 5.0)],
    [timed(None, "N", 0.0), timed("weft_x", "N", 5.0)],
    [timed(None, "N", 1.0), timed(None, "FS", 1.0)],
], ids=["no kit block in FS", "kit block took no time", "no cell block"])
def test_own_cost_without_its_figures_fails(times):
    with pytest.raises(pinaccess.PinAccessError) as error:
        pinaccess.own_costs(times)
    print(error.value)


def test_summary_prints_the_cost_table_and_passes_over_the_target(tmp_path, capsys):
    rows = [row("weft_x", "A", 3), row("weft_x", "A", 2, orient="FS")]
    times = [timed(None, "N", 0.96), timed(None, "FS", 1.21), timed("weft_x", "N", 38.14),
             timed("weft_x", "FS", 41.05)]
    bad = pinaccess.summary(["weft_x in N", "  table"], rows, ["weft_x"], pinaccess.own_costs(times), tmp_path)
    shown = capsys.readouterr().out
    text = (tmp_path / "summary.txt").read_text()
    print(text)
    assert bad == []
    assert text.startswith("weft_x in N\n  table\n") and text.endswith(shown)
    assert "  weft_x            N       38.14 [38]   0.96 [0]       37.18     38.7" in text
    assert "  weft_x            FS      41.05 [41]   1.21 [1]       39.84     32.9" in text
    assert "costliest placement: weft_x in FS, 39.84 s, 36.84 s over the target" in text
    assert text.splitlines()[-1] == "pinaccess PASS"


def test_summary_fails_only_on_access(tmp_path):
    rows = [row("weft_x", "A", 0)]
    times = [timed(None, "N", 1.0), timed("weft_x", "N", 1.5)]
    bad = pinaccess.summary([], rows, ["weft_x"], pinaccess.own_costs(times), tmp_path)
    assert [entry["pin"] for entry in bad] == ["A"]
    assert "costliest placement: weft_x in N, 0.50 s, 2.50 s within the target" in (tmp_path / "summary.txt").read_text()


# A stand-in for OpenROAD that writes a report of every net and prints the log case, changed by FAKE_LOG
FAKE = """\
import os, re, sys
from pathlib import Path
text = Path(os.environ["BLOCK_DEF"]).read_text()
masters = dict(re.findall(r"^- (\\S+) (\\S+) \\+ PLACED", text, re.M))
pins = re.findall(r"^- (\\S+) \\( (\\S+) (\\S+) \\) ;", text, re.M)
with open(os.environ["REPORT"], "w") as report:
    for net, instance, pin in pins:
        report.write(f"pin {instance} {masters[instance]} R0 {pin} {net} 3\\n")
    report.write("end\\n")
log = Path(sys.argv[0]).with_name("log.txt").read_text()
mode = os.environ.get("FAKE_LOG", "")
if mode == "no time":
    log = re.sub(r"^\\[INFO DRT-0267\\].*\\n", "", log, flags=re.M)
if mode == "no stat":
    log = re.sub(r"^pinaccess: stat after.*\\n", "", log, flags=re.M)
print(log, end="")
"""


@pytest.fixture
def fake_openroad(tmp_path):
    folder = tmp_path / "fake"
    folder.mkdir()
    (folder / "log.txt").write_text(LOG)
    script = folder / "openroad"
    script.write_text(f"#!{sys.executable}\n" + FAKE)
    script.chmod(0o755)
    return script


def test_stand_in_run_prints_the_cost_table(tmp_path, fake_openroad, monkeypatch, capsys):
    monkeypatch.setattr(pinaccess.os, "sysconf", lambda name: 100)
    code = pinaccess.main([str(LEF), "--out", str(tmp_path / "out"), "--openroad", str(fake_openroad)])
    shown = capsys.readouterr().out
    print(shown)
    assert code == 0
    assert "kit N: pin_access cpu ticks 3718 at 100 per second (37.18 s), DRT-0267 cpu time 37 s" in shown
    assert "  weft_ckmux2_2     N       37.18 [37]   37.18 [37]      0.00      0.0" in shown
    assert (tmp_path / "out" / "kit_FS" / "openroad.log").is_file()


@pytest.mark.parametrize("mode, message", [("no time", "no readable DRT-0267"),
                                           ("no stat", "0 stat lines after")])
def test_stand_in_run_without_a_figure_fails(tmp_path, fake_openroad, monkeypatch, capsys, mode, message):
    monkeypatch.setenv("FAKE_LOG", mode)
    code = pinaccess.main([str(LEF), "--out", str(tmp_path / "out"), "--openroad", str(fake_openroad)])
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and message in error
    assert not (tmp_path / "out" / "summary.txt").exists()


# OpenROAD runs

def test_short_a0_has_no_access(tmp_path, monkeypatch):
    result = pinaccess.check([SHORT_A0], tmp_path)
    missing = {(entry["orient"], entry["pin"]) for entry in result[1]}
    print("no access", sorted(missing))
    assert ("N", "A0") in missing and ("FS", "A0") in missing
    assert all(entry["count"] == 0 for entry in result[1])

    # Exit status of the same result, without running OpenROAD again
    monkeypatch.setattr(pinaccess, "check", lambda *args: result)
    assert pinaccess.main([str(SHORT_A0), "--out", str(tmp_path)]) == 1


def test_committed_lef_and_kit_cells_have_access(tmp_path):
    rows, bad = pinaccess.check([LEF], tmp_path)
    assert not bad
    seen = {(entry["master"], entry["orient"]) for entry in rows}
    for master in ("weft_ckmux2_2", "sg13g2_dlhq_1", "sg13g2_mux2_2"):
        for orient in ("N", "FS"):
            assert (master, orient) in seen
    assert min(entry["count"] for entry in rows) >= 1
    text = (tmp_path / "summary.txt").read_text()
    for orient in ("N", "FS"):
        assert re.search(rf"^  weft_ckmux2_2 +{orient} +\d+\.\d\d \[\d+\] +\d+\.\d\d \[\d+\] ", text, re.M)
