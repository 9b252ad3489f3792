# ---------------------------------------------------------------------------
#  test_refine.py : refinement objective, batch judging and study sharing
# ---------------------------------------------------------------------------

import json
import math
import multiprocessing
import re
import tomllib
from pathlib import Path

import jinja2
import optuna
import pytest

from llampsizer import kit, refine

CASES  = Path(__file__).parent / "cases" / "refine"
DESIGN = "design/channel.toml"


# ---------------------------------------------------------------------------
#  Margins and the objective
# ---------------------------------------------------------------------------

GAIN    = refine.Limit("gain", "gain_mv_fc", low=40)
ENC     = refine.Limit("enc", "enc_e", high=1600)
PEAKING = refine.Limit("peaking_time", "peaking_ns", low=15, high=30)
# judged at 1.1 times its figure: 0.0727 fC reads 0.07997 fC, 0.0728 fC 0.08008 fC
OFFSET  = refine.Limit("offset_spread", "offset_fc", high=0.08, scale=1.1)


@pytest.mark.parametrize("limit, inside, outside", [
    (GAIN, 40.01, 39.99), (ENC, 1599.9, 1600.1), (PEAKING, 15.01, 14.99), (PEAKING, 29.99, 30.01),
    (OFFSET, 0.0727, 0.0728)])
def test_figure_just_past_a_limit_gives_a_negative_margin(limit, inside, outside):
    assert limit.margin(inside) > 0
    assert limit.margin(outside) < 0


def test_margin_is_normalised_to_the_limit():
    assert GAIN.margin(50) == pytest.approx(0.25)
    assert ENC.margin(1200) == pytest.approx(0.25)
    assert PEAKING.margin(27) == pytest.approx(0.1)


def test_shifted_row_judges_the_shifted_figure():
    shifted = refine.Limit("preamp_peaking", "preamp_peaking_ns", low=15, high=20, shift=0.8)
    assert shifted.margin(14.3) > 0
    assert shifted.margin(19.3) < 0


@pytest.mark.parametrize("value", [math.nan, math.inf, "12", None])
def test_garbled_figure_fails(value):
    with pytest.raises(refine.RefineError, match="not a number"):
        GAIN.margin(value)


def test_worst_margin_in_both_orders():
    low = {"gain_mv_fc": 44.0, "enc_e": 1000.0}
    high = {"gain_mv_fc": 60.0, "enc_e": 1500.0}
    for figures in ({"tt_3": low, "ss_hot_3": high}, {"ss_hot_3": high, "tt_3": low}):
        assert refine.worst_margin(figures, [GAIN, ENC]) == (pytest.approx(100 / 1600), "enc",
                                                             "ss_hot_3")
    for limits in ([GAIN, ENC], [ENC, GAIN]):
        assert refine.worst_margin({"tt_3": low}, limits)[1] == "gain"


def test_missing_figure_of_a_row_fails():
    with pytest.raises(refine.RefineError, match="no enc_e at tt_3"):
        refine.worst_margin({"tt_3": {"gain_mv_fc": 50.0}}, [GAIN, ENC])


def test_score_counts_a_missed_gating_row_as_a_violation():
    gate = refine.Limit("preamp_power", "preamp_power_mw", high=1.56)
    objective, violations = refine.score({"tt_3": {"gain_mv_fc": 50.0, "preamp_power_mw": 1.6}},
                                         [GAIN], [gate])
    assert objective == pytest.approx(0.25)
    assert violations == [pytest.approx(0.04 / 1.56)]
    _, violations = refine.score({"tt_3": {"gain_mv_fc": 50.0, "preamp_power_mw": 1.5}},
                                 [GAIN], [gate])
    assert violations == [0.0]


# ---------------------------------------------------------------------------
#  Settings and rows
# ---------------------------------------------------------------------------

def settings_file(tmp_path, body):
    path = tmp_path / "variables.toml"
    path.write_text("[refine]\nseed = 1\ntrials = 4\nbatch = 2\nstage_one_evaluations = 4\n" + body)
    return path


VARIABLE = '[[refine.variable]]\nname = "{name}"\nsizes = [{sizes}]\nlow = {low}\nhigh = {high}\nstep = {step}\n'


def test_settings_of_the_design_load():
    settings = refine.load_settings()
    assert settings.offset_fc == 0.08
    offset = next(limit for limit in refine.load_limits(settings)[0] if limit.row == "offset_spread")
    assert offset.scale == settings.offset_extraction > 1
    assert {variable.name for variable in settings.variables} >= {"c3", "pair"}


@pytest.mark.parametrize("body, says", [
    (VARIABLE.format(name="m8", sizes='"shaper.mos.M8.ng"', low=1, high=8, step=1), "not a free size"),
    (VARIABLE.format(name="m8", sizes='"shaper.mos.M8"', low=1, high=8, step=1), "block.kind.device"),
    (VARIABLE.format(name="c3", sizes='"shaper.cap.C3.side"', low=1.5, high=2, step=1), "does not fit"),
    (VARIABLE.format(name="c3", sizes='"shaper.cap.C3.side"', low=1.5, high=5, step=0.005) * 2,
     "named twice"),
    ('[[refine.variable]]\nname = "c3"\n', "needs name"),
])
def test_bad_variable_fails(tmp_path, body, says):
    with pytest.raises(refine.RefineError, match=says):
        refine.load_settings(settings_file(tmp_path, body))


def test_missing_or_garbled_settings_fail(tmp_path):
    with pytest.raises(refine.RefineError, match="no \\[refine\\]"):
        refine.load_settings("design/sizing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[refine\nseed = ")
    with pytest.raises(refine.RefineError, match="refinement settings"):
        refine.load_settings(garbled)
    with pytest.raises(refine.RefineError, match="refinement settings"):
        refine.load_settings(tmp_path / "missing.toml")


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("[settings.offset_extraction_factor]", "[settings.other_factor]"),
     "no setting offset_extraction_factor"),
    (lambda text: re.sub(r"(\[settings\.offset_extraction_factor\]\nvalue\s*=\s*)\S+", r"\g<1>-1.1",
                         text), "not positive")])
def test_missing_or_negative_offset_factor_fails(tmp_path, edit, says):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(edit(Path("design/sizing.toml").read_text()))
    with pytest.raises(refine.RefineError, match=says):
        refine.load_settings(sizing=sizing)


def test_row_without_a_place_in_the_search_stops_it(tmp_path):
    project = tmp_path / "project.toml"
    project.write_text(Path("signoff/channel.toml").read_text()
                       + '\n[[spec]]\nname = "new_row"\nfigure = "response.x"\nmax = 1\n')
    with pytest.raises(refine.RefineError, match="new_row"):
        refine.load_limits(refine.load_settings(), project=project)


# ---------------------------------------------------------------------------
#  Judging a batch log candidate by candidate
# ---------------------------------------------------------------------------

def block(index, *lines, end=True):
    text = [f"candidate_begin = {index}", *lines]
    return text + ([f"candidate_end = {index}"] if end else [])


def log(*blocks, head=("Circuit: test",)):
    return "\n".join([*head, *[line for item in blocks for line in item]]) + "\n"


FIGS = ("peak", "t50")


def test_missing_or_doubled_figure_fails_its_candidate_only():
    text = log(block(0, "peak = 1", "t50 = 2"), block(1, "peak = 1"),
               block(2, "peak = 1", "peak = 1", "t50 = 2"), block(3, "peak = 3", "t50 = 4"))
    outcomes = refine.judge(text, [0, 1, 2, 3], FIGS)
    assert outcomes[0].ok and outcomes[0].figures == {"peak": 1.0, "t50": 2.0}
    assert "t50 not printed" in outcomes[1].reason
    assert "peak printed 2 times" in outcomes[2].reason
    assert outcomes[3].ok and outcomes[3].figures["t50"] == 4.0


def test_garbled_figure_or_error_fails_its_candidate_only():
    text = log(block(0, "peak = abc", "t50 = 2"), block(1, "Error: singular matrix", "peak = 1",
                                                        "t50 = 2"), block(2, "peak = 1", "t50 = 2"))
    outcomes = refine.judge(text, [0, 1, 2], FIGS)
    assert "garbled" in outcomes[0].reason
    assert "singular matrix" in outcomes[1].reason
    assert outcomes[2].ok


def test_candidate_without_its_end_is_unfinished():
    outcomes = refine.judge(log(block(0, "peak = 1", "t50 = 2"), block(1, "peak = 1", end=False)),
                            [0, 1, 2], FIGS)
    assert outcomes[0].ok
    assert not outcomes[1].finished and not outcomes[2].finished


@pytest.mark.parametrize("text, says", [
    (log(block(0, "peak = 1", "t50 = 2"), head=("Error: unknown subckt",)), "before its first"),
    (log(block(0, "peak = 1"), block(0, "t50 = 2")), "begins twice"),
    (log(block(0, "peak = 1", "t50 = 2"), block(7, "peak = 1", "t50 = 2")), "never had"),
    ("candidate_end = 0\n", "never began"),
])
def test_garbled_batch_log_fails(text, says):
    with pytest.raises(refine.RefineError, match=says):
        refine.judge(text, [0], FIGS)


# ---------------------------------------------------------------------------
#  Batches in ngspice
# ---------------------------------------------------------------------------

CORNER = refine.Point(kit.load_corners()[0], 3.3)


def rc_render(values, crash=None):
    template = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)),
                                  undefined=jinja2.StrictUndefined).get_template("rc_batch.sp.j2")

    def render(kind, point, indices):
        candidates = [{"index": index, "r": values[index][0], "k": values[index][1]}
                      for index in indices]
        # the crash stands in a batch, never in a candidate's own run
        return template.render(candidates=candidates, crash=crash if len(indices) > 1 else None)
    return render


def test_candidate_that_cannot_converge_fails_alone(tmp_path):
    values = {0: ("1k", 0.5), 1: ("2k", 1), 2: ("3k", 0.5)}
    passed, failed = refine.simulate(rc_render(values), [0, 1, 2], {"rc": FIGS}, [CORNER],
                                     tmp_path, 1)
    assert set(passed) == {0, 2} and set(failed) == {1}
    assert passed[0][CORNER.tag]["t50"] < passed[2][CORNER.tag]["t50"]
    assert "singular" in failed[1].lower() or "not printed" in failed[1]


def test_candidates_left_by_a_crash_run_again_alone(tmp_path):
    values = {0: ("1k", 0.5), 1: ("2k", 0.5), 2: ("3k", 0.5)}
    passed, failed = refine.simulate(rc_render(values, crash=0), [0, 1, 2], {"rc": FIGS},
                                     [CORNER], tmp_path, 1)
    assert set(passed) == {0, 1, 2} and not failed
    assert (tmp_path / f"rc_{CORNER.tag}_alone_1").is_dir()
    assert not (tmp_path / f"rc_{CORNER.tag}_alone_0").exists()


def test_candidate_that_crashes_alone_too_fails(tmp_path):
    values = {0: ("1k", 0.5), 1: ("2k", 0.5)}
    template = rc_render(values, crash=1)

    def render(kind, point, indices):
        # this candidate ends its process alone as well
        text = template(kind, point, indices)
        return text.replace("candidate_begin = 1\"", "candidate_begin = 1\"\nquit 3")
    passed, failed = refine.simulate(render, [0, 1], {"rc": FIGS}, [CORNER], tmp_path, 1)
    assert set(passed) == {0}
    assert "unfinished when run alone" in failed[1]


def test_batch_refuses_candidates_with_other_counts():
    settings = refine.load_settings()
    design = refine.load_design(DESIGN)
    values = refine.values_of(design, settings.variables)
    other = refine.apply(design, settings.variables, values)
    item = other["shaper"]["mos"]["M8"]
    item["ng"] = item["ng"] * 2
    with pytest.raises(refine.RefineError, match="counts"):
        refine.check_batch([refine.Candidate(0, design, values), refine.Candidate(1, other, values)],
                           settings.variables)
    fixed = refine.apply(design, settings.variables, values)
    fixed["shaper"]["mos"]["M8"]["w"] += 1.0
    with pytest.raises(refine.RefineError, match="not a variable"):
        refine.check_batch([refine.Candidate(0, design, values), refine.Candidate(1, fixed, values)],
                           settings.variables)


def test_batch_netlist_carries_the_variables_as_parameters():
    settings = refine.load_settings()
    preamp, top, steps = refine.batch_netlists(refine.load_design(DESIGN), settings.variables)
    assert "{v_c1*1e-6}" in preamp
    assert "{v_pair*1e-6}" in top and "{s_m17}" in top
    assert len(steps) == len({step.name for step in steps}) > 20


# ---------------------------------------------------------------------------
#  Study: failed trials, two workers and a short refinement
# ---------------------------------------------------------------------------

def test_failed_candidate_is_a_worst_trial_and_never_voids_its_batch(tmp_path):
    settings = refine.load_settings()
    design = refine.load_design(DESIGN)

    def runner(candidates, variables, points, root, jobs, kinds):
        return ({candidate.index: {CORNER.tag: {"gain_mv_fc": 50.0 + candidate.index,
                                                "enc_e": 1000.0}}
                 for candidate in candidates[1:]},
                {candidates[0].index: "planted failure"})

    simulator = refine.Simulator(design, settings, [CORNER], [GAIN, ENC], [], tmp_path, 1,
                                 runner=runner)
    study = refine.search(f"sqlite:///{tmp_path / 'study.db'}", "failed", settings.variables,
                          simulator, 3, 3, 1, on_line=lambda text: None)
    trials = sorted(study.trials, key=lambda trial: trial.number)
    assert trials[0].value == refine.WORST and trials[0].user_attrs["failed"] == "planted failure"
    assert [trial.value for trial in trials[1:]] == [pytest.approx(51 / 40 - 1),
                                                     pytest.approx(52 / 40 - 1)]
    assert refine.best_trial(study).number == trials[2].number


def cheap_worker(url, folder, name, trials, batch):
    settings = refine.load_settings()

    def evaluate(items):
        with (Path(folder) / f"{name}.txt").open("a") as handle:
            for number, _ in items:
                handle.write(f"{number}\n")
        return {number: (values["c3"], [0.0], {}) for number, values in items}
    refine.search(url, "shared", settings.variables, evaluate, trials, batch, 5,
                  on_line=lambda text: None)


def test_two_workers_share_one_sqlite_study(tmp_path):
    url = f"sqlite:///{tmp_path / 'study.db'}"
    refine.open_study(url, "shared", 5)
    context = multiprocessing.get_context("spawn")
    workers = [context.Process(target=cheap_worker, args=(url, tmp_path, f"w{index}", 12, 2))
               for index in range(2)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
        assert worker.exitcode == 0
    study = optuna.load_study(study_name="shared", storage=url)
    numbers = [trial.number for trial in study.trials]
    evaluated = []
    for index in range(2):
        evaluated += [int(line) for line in (tmp_path / f"w{index}.txt").read_text().split()]
    assert all(trial.state == optuna.trial.TrialState.COMPLETE for trial in study.trials)
    assert sorted(evaluated) == sorted(numbers) == list(range(len(numbers)))
    assert all((tmp_path / f"w{index}.txt").read_text() for index in range(2))
    # the count is the study's, so the workers stop together near it
    assert 12 <= len(numbers) <= 12 + 2


# The refinement's offset figure at the offset row's worst point, times the
# extraction factor, against the sampled spread of the committed design's
# RC-extracted channel at that point (tests/cases/refine/offset_sampled.toml)

def test_offset_figure_against_a_sampled_run(tmp_path):
    with (CASES / "offset_sampled.toml").open("rb") as handle:
        sampled = tomllib.load(handle)
    settings = refine.load_settings()
    offset = next(limit for limit in refine.load_limits(settings)[0] if limit.row == "offset_spread")
    corner = {corner.name: corner for corner in kit.load_corners()}[sampled["corner"]]
    point = refine.Point(corner, sampled["vdd"])
    design = refine.load_design(DESIGN)
    candidate = refine.Candidate(0, design, refine.values_of(design, settings.variables))
    checked, missed = refine.run_batch([candidate], settings.variables, [point], tmp_path, 1,
                                       kinds=("channel",))
    assert not missed
    judged = checked[0][point.tag]["offset_fc"] * offset.scale
    assert judged == pytest.approx(sampled["sigma_fc"], rel=sampled["tolerance"])


# The main job's refined design loses pulse gain in mismatch samples at ss_hot
# and 3.0 V (29 of 1000 under the gain row on its schematic), and the
# refinement scores it at that point with no gating violation: nothing it
# judges looks at the stage-2 pair's headroom under the spread of stage 1's
# output level.

# Only the last assertion may fail: a run that cannot be made is a plain
# failure (pytest.fail), never the expected one.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the refinement has no gate on the stage-2 pair's headroom under "
                          "mismatch (miss:mismatch_headroom)")
def test_design_that_loses_gain_under_mismatch_is_refused(tmp_path):
    settings = refine.load_settings()
    binding, constraints = refine.load_limits(settings)
    corner = {corner.name: corner for corner in kit.load_corners()}["ss_hot"]
    point = refine.Point(corner, 3.0)
    design = refine.load_design(CASES / "main_job_trial34.toml")
    candidate = refine.Candidate(0, design, refine.values_of(design, settings.variables))
    checked, missed = refine.run_batch([candidate], settings.variables, [point], tmp_path, 1,
                                       kinds=("channel",))
    if missed:
        pytest.fail(f"the channel deck gave no figures: {missed}")
    figures = checked[0]
    # the channel deck's rows only; the preamplifier's have a deck of their own
    rows = [limit for limit in binding if limit.figure in figures[point.tag]]
    gates = [limit for limit in constraints if limit.figure in figures[point.tag]]
    if not rows or not gates:
        pytest.fail("no row of the channel deck to judge")
    _, violations = refine.score(figures, rows, gates)
    assert any(violation > 0 for violation in violations)


def test_short_refinement_on_the_channel(tmp_path):
    settings = refine.load_settings()
    binding, constraints = refine.load_limits(settings)
    design = refine.load_design(DESIGN)
    start = refine.values_of(design, settings.variables)
    simulator = refine.Simulator(design, settings, [CORNER], binding, constraints, tmp_path, 2,
                                 pitch=80.0)
    study = refine.search(f"sqlite:///{tmp_path / 'study.db'}", "short", settings.variables,
                          simulator, 2, 2, settings.seed, enqueue=(start,),
                          on_line=lambda text: None)
    first = refine.trial_with(study, start, settings.variables)
    figures = first.user_attrs["figures"][CORNER.tag]
    assert first.value == pytest.approx(refine.worst_margin({CORNER.tag: figures}, binding)[0])
    assert 0 < first.value < 1
    assert not any(first.user_attrs["violations"])
    assert 1000 < figures["enc_e"] < 1600 and 40 < figures["gain_mv_fc"] < 80
    assert json.dumps(first.user_attrs)

    # the offset of the deck's sensitivity run against the offset budget of the equations
    table = refine.size.load_tables([CORNER.corner], "build/tables")[CORNER.corner.name]
    blocks = refine.blocks_of(design)
    _, predicted = refine.equations.offset_figure(table, blocks["preamp"], blocks["shaper"],
                                                  blocks["comparator"], CORNER.corner, CORNER.vdd,
                                                  kit.mismatch())
    assert figures["offset_fc"] == pytest.approx(predicted, rel=0.2)


def test_refined_file_keeps_every_other_line():
    settings = refine.load_settings()
    text = Path(DESIGN).read_text()
    design = refine.load_design(DESIGN)
    values = refine.values_of(design, settings.variables)
    values["c3"] = 4.5
    edited = refine.edited_text(text, settings.variables, values, DESIGN)
    assert refine.load_design_text(edited) == refine.apply(design, settings.variables, values)
    kept = [line for line in text.splitlines() if line.startswith("#")]
    assert all(line in edited.splitlines() for line in kept)
    with pytest.raises(refine.RefineError, match="no table"):
        refine.edited_text(text.replace("[shaper.cap.C3]", "[shaper.cap.C9]"), settings.variables,
                           values, DESIGN)


def test_near_equal_objectives_go_to_the_larger_gating_margin(tmp_path):
    settings = refine.load_settings()
    gate = refine.Limit("preamp_peaking", "preamp_peaking_ns", low=15, high=20)
    figures = {0: 15.05, 1: 17.5, 2: 15.01}
    values = {0: 0.1000, 1: 0.0995, 2: 0.1200}

    def evaluate(items):
        return {number: (values[number], [0.0],
                         {"figures": {"tt_3": {"preamp_peaking_ns": figures[number]}}})
                for number, _ in items}
    study = refine.search(f"sqlite:///{tmp_path / 'study.db'}", "tie", settings.variables,
                          evaluate, 3, 3, 1, on_line=lambda text: None)
    assert refine.best_trial(study).number == 2
    assert refine.best_trial(study, [gate]).number == 2
    values[2] = 0.0
    study = refine.search(f"sqlite:///{tmp_path / 'other.db'}", "tie", settings.variables,
                          evaluate, 3, 3, 1, on_line=lambda text: None)
    # 0.1000 and 0.0995 are within the tie, and trial 1 peaks further inside its window
    assert refine.best_trial(study).number == 0
    assert refine.best_trial(study, [gate]).number == 1
    values[1] = 0.0985
    study = refine.search(f"sqlite:///{tmp_path / 'third.db'}", "tie", settings.variables,
                          evaluate, 3, 3, 1, on_line=lambda text: None)
    assert refine.best_trial(study, [gate]).number == 0
