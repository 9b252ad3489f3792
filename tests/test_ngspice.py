# ---------------------------------------------------------------------------
#  test_ngspice.py : batch runner acceptance and rejection
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from llampsizer import ngspice

CASES   = Path(__file__).parent / "cases" / "ngspice"
RC      = (CASES / "rc.cir").read_text()
ABORT   = (CASES / "tran_abort.cir").read_text()
FIGURES = ("peak", "t50", "gain_mv_fc")


def with_lines(deck, *lines):
    return deck.replace(".endc", "\n".join(lines) + "\n.endc")


RUNS = [
    ngspice.Run("clean",   RC,    FIGURES),
    ngspice.Run("abort",   ABORT, ("peak", "gain_mv_fc")),
    ngspice.Run("missing", RC,    FIGURES + ("t90",)),
    ngspice.Run("twice",   with_lines(RC, 'echo "gain_mv_fc = $&gain"'), FIGURES),
    ngspice.Run("nan",     with_lines(RC, 'echo "offset = nan"'), FIGURES + ("offset",)),
    ngspice.Run("text",    with_lines(RC, 'echo "offset = abc"'), FIGURES + ("offset",)),
    ngspice.Run("exit",    with_lines(RC, "quit 3"), FIGURES),
    ngspice.Run("never",   with_lines(RC, "meas tran late when v(out)=2 rise=1"),
                FIGURES + ("late",)),
]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    root = tmp_path_factory.mktemp("runs")
    return {result.name: result for result in ngspice.run_batch(RUNS, root, jobs=2)}


# ---------------------------------------------------------------------------
#  Accepted run
# ---------------------------------------------------------------------------

def test_clean_run_passes(results):
    result = results["clean"].check()
    assert result.ok and result.reason == "" and result.returncode == 0
    assert set(result.figures) == set(FIGURES)
    assert result.figures["peak"] == pytest.approx(1.0, abs=1e-3)
    assert result.figures["t50"] == pytest.approx(2.23e-9, rel=0.01)
    assert result.figures["gain_mv_fc"] == 55.2


def test_run_folder(results):
    folder = results["clean"].folder
    assert (folder / "deck.cir").read_text() == RC
    assert (folder / ".spiceinit").read_text().endswith("set num_threads=1\n")
    assert "gain_mv_fc = 55.2" in (folder / "ngspice.log").read_text()


# ---------------------------------------------------------------------------
#  Rejected runs
# ---------------------------------------------------------------------------

def test_aborted_transient_fails(results):
    result = results["abort"]
    log    = (result.folder / "ngspice.log").read_text()
    assert "peak " in log and "gain_mv_fc = 55.2" in log
    assert result.returncode == 0
    assert not result.ok and result.figures == {}
    assert "Timestep too small" in result.reason
    assert "simulation(s) aborted" in result.reason


@pytest.mark.parametrize("name, words", [
    ("missing", "t90 not printed"),
    ("twice",   "gain_mv_fc printed 2 times"),
    ("nan",     "garbled line 'offset = nan'"),
    ("text",    "garbled line 'offset = abc'"),
    ("exit",    "ngspice exited with 3"),
    ("never",   "failed"),
])
def test_bad_run_fails(results, name, words):
    result = results[name]
    assert not result.ok and result.figures == {}
    assert words in result.reason
    with pytest.raises(ngspice.RunError, match=name):
        result.check()


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "NGSPICE", "ngspice-not-installed")
    [result] = ngspice.run_batch([ngspice.Run("clean", RC, FIGURES)], tmp_path, jobs=1)
    assert not result.ok and "did not start" in result.reason


def test_batch_check_raises(tmp_path):
    runs = [ngspice.Run("clean", RC, FIGURES), ngspice.Run("missing", RC, ("t90",))]
    with pytest.raises(ngspice.RunError, match="t90 not printed"):
        ngspice.run_batch(runs, tmp_path, jobs=1, check=True)


# ---------------------------------------------------------------------------
#  Log reader
# ---------------------------------------------------------------------------

def test_committed_abort_log():
    text = (CASES / "tran_abort.out").read_text()
    figures, problems = ngspice.parse_log(text, ("peak", "gain_mv_fc"))
    assert figures == {"peak": 0.9999713, "gain_mv_fc": 55.2}
    assert any("Timestep too small" in problem for problem in problems)
    assert any("simulation(s) aborted" in problem for problem in problems)


def test_parse_values():
    text = ("peak   =  1.234e-03 at=  5e-09\n"
            "delay  =  2.0E-09 targ=  3e-09 trig=  1e-09\n"
            "gain_mv_fc = 55.2\n"
            "other = junk\n")
    figures, problems = ngspice.parse_log(text, ("peak", "delay", "gain_mv_fc"))
    assert problems == []
    assert figures == {"peak": 1.234e-3, "delay": 2e-9, "gain_mv_fc": 55.2}


@pytest.mark.parametrize("line", ["gain = nan", "gain = abc", "gain = inf", "gain = 1e999",
                                  "gain = 1.0abc", "gain = 1 2", "gain = "])
def test_garbled_values(line):
    figures, problems = ngspice.parse_log(line + "\n", ("gain",))
    assert figures == {}
    assert problems == [f"garbled line {line.strip()!r}"]


def test_bad_batches(tmp_path):
    with pytest.raises(ValueError):
        ngspice.Run("../up", RC, FIGURES)
    with pytest.raises(ValueError):
        ngspice.run_batch([ngspice.Run("a", RC), ngspice.Run("a", RC)], tmp_path, jobs=1)
    with pytest.raises(ValueError):
        ngspice.run_batch([ngspice.Run("a", RC)], tmp_path, jobs=0)


# ---------------------------------------------------------------------------
#  Singular matrix at the start of an operating point
# ---------------------------------------------------------------------------
# singular_recovered.out is the head of the log of one offset sample (tt,
# 3.0 V, seed 28) in which ngspice met a singular matrix on the first guess and
# dynamic gmin stepping then solved the operating point.

RECOVERED = (CASES / "singular_recovered.out").read_text()


def test_singular_matrix_solved_by_stepping_passes():
    figures, problems = ngspice.parse_log(RECOVERED + "trip_mv = 0.5\n", ("trip_mv",))
    assert problems == [] and figures == {"trip_mv": 0.5}
    text = ("Warning: singular matrix:  check node x\n"
            "Note: Starting dynamic gmin stepping\n"
            "Warning: Dynamic gmin stepping failed\n"
            "Note: Starting source stepping\n"
            "Note: Source stepping completed\n"
            "trip_mv = 0.5\n")
    assert ngspice.parse_log(text, ("trip_mv",))[1] == []


# The order of a sample of the offset bench on the joined RC-extracted cells
# (tt, 3.3 V, seed 28), where the rppd model's limit warnings of the failed
# first guess came after the singular matrix warning
MODEL_WARNING = "OSDI(debug) n.xdut.xcmp.x41.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"


def test_model_limit_warnings_between_the_warning_and_the_note_pass():
    text = ("Warning: singular matrix:  check nodes x and y\n\n" + MODEL_WARNING * 3
            + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
            "trip_mv = 0.5\n")
    figures, problems = ngspice.parse_log(text, ("trip_mv",))
    assert problems == [] and figures == {"trip_mv": 0.5}


@pytest.mark.parametrize("text", [
    # limit warnings, and stepping that never completed
    "Warning: singular matrix:  check node x\n" + MODEL_WARNING
    + "Note: Starting dynamic gmin stepping\ntrip_mv = 0.5\n",
    # no stepping note at all
    "Warning: singular matrix:  check node x\ntrip_mv = 0.5\n",
    # stepping started but never completed
    "Warning: singular matrix:  check node x\nNote: Starting dynamic gmin stepping\n"
    "trip_mv = 0.5\n",
    # another line between the warning and the completed note
    "Warning: singular matrix:  check node x\nReference value : 1\n"
    "Note: Dynamic gmin stepping completed\ntrip_mv = 0.5\n",
    # the warning last in the log
    "trip_mv = 0.5\nWarning: singular matrix:  check node x\n",
])
def test_singular_matrix_left_alone_fails(text):
    problems = ngspice.parse_log(text, ("trip_mv",))[1]
    assert problems == ["log says 'Warning: singular matrix:  check node x'"]


PAUSE = "doAnalyses: pause requested\n\ntran simulation interrupted\n"
BREAK = "7 : condition met: stop  when v(out) > 1.65\n"


def test_a_transient_stopped_by_the_deck_passes():
    # ngspice leaves out the space before the colon from breakpoint 10 on
    text = "walk_ns = 12.9\n" + BREAK + PAUSE + BREAK.replace("7 :", "13:") + PAUSE
    assert ngspice.parse_log(text, ("walk_ns",)) == ({"walk_ns": 12.9}, [])


def test_a_resumed_transient_stopped_again_passes():
    # after `resume` ngspice says "simulation interrupted" without "tran"
    text = "walk_ns = 12.9\n" + BREAK + PAUSE + BREAK.replace("7 :", "8 :") + PAUSE.replace("tran ", "")
    assert ngspice.parse_log(text, ("walk_ns",)) == ({"walk_ns": 12.9}, [])


def test_a_resumed_transient_reads_its_edges(tmp_path):
    deck = (RC.split(".control")[0] + ".control\nstop when v(out) > 0.5\n"
            "tran 0.1n 100n 0 0.5n\nlet first = time[length(time) - 1]\ndelete all\n"
            "stop when v(out) > 0.9\nresume\nlet second = time[length(time) - 1]\n"
            "let order = (first lt second) and (second lt 99n)\necho \"order = $&order\"\n.endc\n.end\n")
    result = ngspice.run_batch([ngspice.Run("resume", deck, ("order",))], tmp_path, 1)[0]
    assert result.check().figures == {"order": 1}


@pytest.mark.parametrize("text", [
    # a pause that no breakpoint asked for
    PAUSE,
    # something between the breakpoint and the pause
    BREAK + "Reference value : 1\n" + PAUSE,
    # the breakpoint covers one pause only
    BREAK + PAUSE + PAUSE,
    # the two lines of the pause in the other order
    BREAK + "tran simulation interrupted\ndoAnalyses: pause requested\n",
    # a resumed pause that no breakpoint asked for
    BREAK + PAUSE + "doAnalyses: pause requested\nsimulation interrupted\n",
])
def test_a_pause_that_the_deck_did_not_ask_for_fails(text):
    problems = ngspice.parse_log("walk_ns = 12.9\n" + text, ("walk_ns",))[1]
    assert problems and all(problem.startswith("log says") for problem in problems)


def test_a_stopped_transient_reads_its_figure(tmp_path):
    deck = (RC.split(".control")[0] + ".control\nstop when v(out) > 0.5\n"
            "tran 0.1n 100n 0 0.5n\nmeas tran late max v(out)\n"
            "let stopped = late lt 0.6\necho \"stopped = $&stopped\"\n.endc\n.end\n")
    result = ngspice.run_batch([ngspice.Run("stop", deck, ("stopped",))], tmp_path, 1)[0]
    assert result.check().figures == {"stopped": 1}


def test_a_floating_node_fails(tmp_path):
    # every stepping method fails on node c, and ngspice 45 then falls back to
    # a transient operating point that prints a value; the run must fail
    deck = (CASES / "floating.cir").read_text()
    result = ngspice.run_batch([ngspice.Run("floating", deck, ("vc",))], tmp_path, jobs=1)[0]
    assert not result.ok
    assert "singular matrix" in result.reason


# ---------------------------------------------------------------------------
#  Model warnings that another stream wrote into
# ---------------------------------------------------------------------------

WHOLE = "OSDI(debug) n.xdut.x9.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax\n"


def test_a_whole_model_warning_is_taken_out():
    assert ngspice.without_osdi_warnings("a\n" + WHOLE + "b\n") == "a\nb\n"


def test_a_note_written_into_a_model_warning_is_kept():
    text = "OSDI(debug) n.x1.nr1: WARNING: V(i1Note: Starting dynamic gmin stepping\n,c) " \
           "voltage is greater than specified by vmax\ntrip_mv = 0.5\n"
    assert ngspice.without_osdi_warnings(text) == "Note: Starting dynamic gmin stepping\ntrip_mv = 0.5\n"


def test_several_lines_written_into_a_model_warning_are_kept():
    text = ("OSDI(debug) n.x1.nr1: WARNING: V(i2,c) voltage is greater than specified by vm"
            "Warning: singular matrix:  check node x\nNote: Starting dynamic gmin stepping\n"
            "Note: Dynamic gmin stepping completed\nax\ntrip_mv = 0.5\n")
    cleaned = ngspice.without_osdi_warnings(text)
    assert cleaned == ("Warning: singular matrix:  check node x\nNote: Starting dynamic gmin stepping\n"
                       "Note: Dynamic gmin stepping completed\ntrip_mv = 0.5\n")
    assert ngspice.parse_log(text, ("trip_mv",)) == ({"trip_mv": 0.5}, [])


def test_a_split_offset_log_reads_clean():
    # a run of benches/offset.sp on the extracted channel with KLU
    text = (CASES / "osdi_split.out").read_text()
    figures, problems = ngspice.parse_log(text, ("trip_mv", "follower_gain"))
    assert problems == []
    assert figures == {"trip_mv": pytest.approx(6.08089), "follower_gain": pytest.approx(0.829914)}


def test_a_model_warning_that_never_ends_leaves_the_warning_in_it():
    text = ("OSDI(debug) n.x1.nr1: WARNING: V(i1Warning: singular matrix:  check node x\n"
            "trip_mv = 0.5\n")
    problems = ngspice.parse_log(text, ("trip_mv",))[1]
    assert len(problems) == 1 and "singular matrix" in problems[0]


@pytest.mark.parametrize("cut", [1, 4, 11, 12])
def test_a_line_written_into_the_first_word_is_kept(cut):
    text = WHOLE[:cut] + "Warning: singular matrix:  check node x\n\n" + WHOLE[cut:] + \
        "Note: Dynamic gmin stepping completed\ntrip_mv = 0.5\n"
    assert ngspice.parse_log(text, ("trip_mv",)) == ({"trip_mv": 0.5}, [])


def test_a_warning_split_at_the_end_of_its_first_line_is_taken_out():
    # the other stream starts a line right where the warning's first line ends
    text = WHOLE[:-4] + "\nNote: Starting dynamic gmin stepping\n" + WHOLE[-4:] + "trip_mv = 0.5\n"
    assert ngspice.without_osdi_warnings(text) == "\nNote: Starting dynamic gmin stepping\ntrip_mv = 0.5\n"
