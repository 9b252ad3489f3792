# ---------------------------------------------------------------------------
#  test_offset_budget.py : offset budget, sensitivity run and their gate
# ---------------------------------------------------------------------------

import math
import re
import statistics
from pathlib import Path

import pytest

from llampsizer import channel, equations, kit, netlist, ngspice, predict, sensitivity
from llampsizer.equations import OffsetPoint
from llampsizer.kit import Mismatch
from llampsizer.tables import Table

CASES   = Path(__file__).parent / "cases" / "offset_budget"
TABLES  = Path("build/tables")
CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")

# Coefficients of the hand calculations, chosen in the test rather than read
# from the kit
ROUND = Mismatch({"nmos": 0.007, "pmos": 0.0045}, rsh_pct=1.5, width=0.01, length=0.01,
                 growth=0.012)


def corner(name):
    return {item.name: item for item in kit.load_corners()}[name]


# ---------------------------------------------------------------------------
#  Sigma of one device
# ---------------------------------------------------------------------------

def test_mos_sigma_by_hand():
    # 4.5 mV um / sqrt(8 um x 0.5 um) = 2.25 mV; a quarter of the area doubles it
    assert equations.mos_sigma(ROUND, "pmos", 8.0, 0.5) == pytest.approx(2.25e-3, rel=1e-6)
    assert equations.mos_sigma(ROUND, "pmos", 4.0, 0.25) == pytest.approx(4.5e-3, rel=1e-6)
    assert equations.mos_sigma(ROUND, "nmos", 84.0, 3.0) == pytest.approx(0.441e-3, rel=1e-3)


def test_rppd_sigma_by_hand():
    # R11, 2 um x 115 um, effective width 2.012 um:
    #   rsh     0.015 / sqrt(115 x 2.012)     = 9.861e-4
    #   width   0.01 / (sqrt(115) x 2.012)    = 4.635e-4
    #   length  0.01 / (115 x sqrt(2.012))    = 6.13e-5
    #   in quadrature                          1.0913e-3
    assert equations.rppd_sigma(ROUND, 2.0, 115.0) == pytest.approx(1.0913e-3, rel=1e-3)


def test_kit_coefficients():
    found = kit.mismatch()
    assert found.delvto == pytest.approx({"nmos": 0.007, "pmos": 0.0045})
    assert (found.rsh_pct, found.width, found.length) == pytest.approx((1.5, 0.01, 0.01))
    assert found.growth == pytest.approx(0.012)


def test_garbled_or_missing_kit_values_fail():
    with pytest.raises(kit.KitError, match="not a number"):
        kit.mos_delvto_mm("nmos", CASES / "delvto_garbled.lib")
    with pytest.raises(kit.KitError, match="found 0"):
        kit.mos_delvto_mm("pmos", CASES / "delvto_garbled.lib")
    with pytest.raises(kit.KitError, match="missing"):
        kit.mos_delvto_mm("nmos", CASES / "no_such.lib")
    with pytest.raises(kit.KitError, match="delvto"):
        kit.check_delvto_scaling(CASES / "delvto_scaling.lib")
    with pytest.raises(kit.KitError, match="not a number"):
        kit.rppd_mismatch(CASES / "rppd_garbled.lib")
    with pytest.raises(kit.KitError, match="switched on"):
        kit.rppd_mismatch(CASES / "rppd_switched_off.lib")


def test_rppd_sigma_against_sampled_resistors(tmp_path):
    # 1000 resistors of each size under res_typ_mismatch with one seed; the
    # sample sigma scatters by about 2 %
    count, sizes = 1000, {"a": (0.5, 115.0), "d": (1.0, 12.5)}
    lines = ["rppd mismatch sample", ".lib cornerRES.lib res_typ_mismatch", ".option seed=1"]
    for index in range(count):
        for tag, (w, l) in sizes.items():
            lines += [f"V{tag}{index} {tag}{index} 0 1",
                      f"X{tag}{index} {tag}{index} 0 0 rppd w={w:g}u l={l:g}u"]
    lines += [".control", "op"]
    lines += [f'echo "r{tag}{index} = $&i(v{tag}{index})"'
              for index in range(count) for tag in sizes]
    lines += [".endc", ".end", ""]
    names = [f"r{tag}{index}" for index in range(count) for tag in sizes]
    result = ngspice.run_batch([ngspice.Run("rppd", "\n".join(lines), names)], tmp_path, 1)[0]
    result.check()

    coefficients = kit.mismatch()
    for tag, (w, l) in sizes.items():
        ohms = [-1 / result.figures[f"r{tag}{index}"] for index in range(count)]
        measured = statistics.stdev(ohms) / statistics.fmean(ohms)
        body = 1 - kit.rppd_contact_ohms(w) / kit.rppd_ohms(w, l)
        assert measured == pytest.approx(equations.rppd_sigma(coefficients, w, l) * body, rel=0.1)


# ---------------------------------------------------------------------------
#  Budget, by hand
# ---------------------------------------------------------------------------
# Round small-signal values and sigmas:
#   stage 2   I = 30 uA, gm = 300 uS, gmb = 60 uS, R11 = 15 k, RD = 3 k,
#             follower gm + gmb + gds = 400 + 80 + 20 uS = 500 uS
#             A_f = 400 / 500 = 0.8, source resistance 2 k
#             G2 = 300 uS x (15 k + 2 k) / (1 + 360 uS x 3 k) = 5.1 / 2.08 = 2.4519
#   stage A   I = 10 uA, gm = 100 uS, RA = 60 k || 300 k = 50 k, gain 5
#   stage B   gm23 = 50 uS, gm25 = 60 uS, RB = 50 k (20 uS), to B = 5 x 50 uS
#   stage C   gm27 = 60 uS, gmT27 = 45 uS
#
#   device       sigma     gain to the comparator input       share
#   M17, M18     2 mV      1                                   2.000 mV each
#   RA1, RA2     100 ohm   10 uA / (100 uS x 60 k)             0.1667 mV each
#   M23, M24     2 mV      1 / 5                               0.400 mV each
#   M25          5 mV      (60 - 20) / 250                     0.800 mV
#   M26          5 mV      (60 + 20) / 250                     1.600 mV
#   M27          5 mV      2 x 20 / 250                        0.800 mV
#   MT27         1 mV      2 x 20 x 45 / 60 / 250              0.120 mV
#   M12, M13     0.5 mV    2.4519                              1.2260 mV each
#   R11, R12     15 ohm    30 uA                               0.450 mV each
#   RD1, RD2     15 ohm    2.4519 x 360 / 300 x 30 uA          1.3240 mV each
#   MFN, MFP     0.5 mV    0.8                                 0.400 mV each
#
# Sum of squares 19.467 mV2, total 4.412 mV; the pair alone 2.828 mV.

HAND_POINT = OffsetPoint(i2=30e-6, gm12=300e-6, gmb12=60e-6, r_load=15e3, r_degen=3e3,
                         gm_f=400e-6, gmb_f=80e-6, gds_f=20e-6, i17=10e-6, gm17=100e-6,
                         gds17=1 / 300e3, r_a=60e3, gm23=50e-6, gm25=60e-6, r_b=50e3,
                         gm27=60e-6, gm_t27=45e-6)
HAND_SIGMAS = {"M17": 2e-3, "M18": 2e-3, "RA1": 100.0, "RA2": 100.0, "M23": 2e-3, "M24": 2e-3,
               "M25": 5e-3, "M26": 5e-3, "M27": 5e-3, "MT27": 1e-3, "M12": 0.5e-3,
               "M13": 0.5e-3, "R11": 15.0, "R12": 15.0, "RD1": 15.0, "RD2": 15.0,
               "MFN": 0.5e-3, "MFP": 0.5e-3}


def test_budget_by_hand():
    assert HAND_POINT.follower_gain == pytest.approx(0.8)
    assert HAND_POINT.stage2_gain == pytest.approx(2.4519, rel=1e-4)
    assert HAND_POINT.stage_a_gain == pytest.approx(5.0)

    budget = equations.OffsetBudget(equations.offset_shares(HAND_POINT, HAND_SIGMAS), HAND_POINT)
    expected = {"M17": 2.0, "RA1": 0.16667, "M23": 0.4, "M25": 0.8, "M26": 1.6, "M27": 0.8,
                "MT27": 0.12, "M12": 1.2260, "R11": 0.45, "RD1": 1.3240, "MFN": 0.4}
    for name, value in expected.items():
        assert budget.shares[name] * 1e3 == pytest.approx(value, rel=1e-3), name
    assert budget.groups_mv["comparator pair M17, M18"] == pytest.approx(2.828, rel=1e-3)
    assert budget.total_mv == pytest.approx(4.412, rel=1e-3)


def test_budget_needs_every_sigma():
    for name, value in (("M26", None), ("RD1", float("nan")), ("M17", -1e-3)):
        sigmas = dict(HAND_SIGMAS)
        if value is None:
            del sigmas[name]
        else:
            sigmas[name] = value
        with pytest.raises(equations.EquationError, match=name):
            equations.offset_shares(HAND_POINT, sigmas)


def test_budget_of_the_design_at_tt():
    # the pair and the stage-2 loads need no table:
    #   pair    4.5 mV um / sqrt(8.97 um x 0.5 um) x sqrt(2)       = 3.005 mV
    #   loads   30 uA x 260 x 115 / 2.012 ohm x 1.0913e-3 x sqrt(2) = 0.688 mV
    assert (TABLES / "tt.npz").is_file(), "tables missing, run `make tables`"
    blocks = [channel.load(block=name) for name in ("preamp", "shaper", "comparator")]
    budget, spread = equations.offset_figure(Table.load(TABLES / "tt.npz"), *blocks,
                                              corner("tt"), 3.3, kit.mismatch())
    groups = budget.groups_mv
    assert groups["comparator pair M17, M18"] == pytest.approx(3.005, rel=1e-3)
    assert groups["stage-2 loads R11, R12"] == pytest.approx(0.688, rel=2e-3)
    assert spread == pytest.approx(budget.total_mv / equations.chain_figures(
        Table.load(TABLES / "tt.npz"), blocks[0], blocks[1], corner("tt"), 3.3)["gain_mv_fc"])


# ---------------------------------------------------------------------------
#  Sensitivity netlist and deck
# ---------------------------------------------------------------------------

def test_every_stepped_device_is_in_the_netlist():
    steps = sensitivity.steps()
    names = {step.name for step in steps}
    comparator = channel.load(block="comparator")
    assert names == (set(sensitivity.SHAPER_MOS) | set(sensitivity.SHAPER_RES)
                     | set(comparator.mos) | set(comparator.res))

    text = sensitivity.perturbed_netlist(steps)
    for step in steps:
        assert f".param {step.parameter} = 0" in text
        if step.kind == "mos":
            assert re.search(rf"^Vvt_{step.name} vt_{step.name} \S+ dc {{{step.parameter}}}$",
                             text, re.M), step.name
            assert re.search(rf"^X{step.name} \S+ vt_{step.name} ", text, re.M), step.name
        else:
            assert re.search(rf"^X{step.name} .* l={{[0-9.e-]+\*\(1\+{step.parameter}\)}}",
                             text, re.M), step.name
    for line in text.splitlines():
        if line.startswith("X") and not re.search(r"sg13_hv_|cap_cmim|rppd", line):
            assert not re.search(r"\bm\s*=", line), line


def test_a_device_not_in_the_netlist_fails():
    steps = [sensitivity.Step("M99", "mos", "dvt_m99", 1e-3)]
    with pytest.raises(sensitivity.SensitivityError, match="M99"):
        sensitivity.perturbed_netlist(steps)


def test_the_steps_repeat_the_bench_sweep(tmp_path):
    steps = [sensitivity.Step("M17", "mos", "dvt_m17", 2e-3)]
    text = sensitivity.deck(tmp_path / "net.spice", corner("tt"), 3.3, steps)
    bench = sensitivity.BENCH.read_text()
    sweep = re.search(r"^dc Vdth .*$", bench, re.M)[0]
    assert text.count(sweep) == 2
    libraries = [line for line in text.splitlines() if line.startswith(".lib")]
    assert len(libraries) == 3 and not any("mismatch" in line for line in libraries)
    assert ".option seed" not in text

    (tmp_path / "bench.sp").write_text(bench.replace(sweep + "\n", ""))
    with pytest.raises(sensitivity.SensitivityError, match="dc"):
        sensitivity.deck(tmp_path / "net.spice", corner("tt"), 3.3, steps, tmp_path / "bench.sp")


# ---------------------------------------------------------------------------
#  Reading a sensitivity run
# ---------------------------------------------------------------------------

M17_STEP = [sensitivity.Step("M17", "mos", "dvt_m17", 2.25e-3)]
CASE     = (CASES / "sensitivity_case.cir").read_text()
FIGURES  = ("trip_mv", "follower_gain", "trip_m17")


@pytest.fixture(scope="module")
def case_runs(tmp_path_factory):
    decks = {
        "clean":   CASE,
        "garbled": CASE.replace("trip_m17 = 3.26", "trip_m17 = 3.2.6"),
        "missing": CASE.replace('echo "trip_m17 = 3.26"\n', ""),
        "no_ac":   CASE.replace("wrdata offset_ac.txt h\n", ""),
    }
    runs = [ngspice.Run(name, deck, FIGURES) for name, deck in decks.items()]
    results = ngspice.run_batch(runs, tmp_path_factory.mktemp("cases"), 2)
    return {result.name: result for result in results}


def test_a_clean_case_gives_the_share(case_runs):
    found = sensitivity.result_of(case_runs["clean"], M17_STEP, "tt", 3.3)
    assert found.shares_mv["M17"] == pytest.approx(0.8 * (3.26 - 0.76))
    assert found.gain_mv_fc > 0
    assert found.spread_fc == pytest.approx(2.0 / found.gain_mv_fc)


@pytest.mark.parametrize("name, reason", [("garbled", "garbled line"),
                                          ("missing", "trip_m17 not printed"),
                                          ("no_ac", "AC sweep was not written")])
def test_a_garbled_or_missing_result_fails(case_runs, name, reason):
    with pytest.raises(sensitivity.SensitivityError, match=reason):
        sensitivity.result_of(case_runs[name], M17_STEP, "tt", 3.3)


def test_shares_refuse_a_bad_figure():
    good = {"trip_mv": 0.76, "follower_gain": 0.8, "trip_m17": 3.26}
    for change in ({"trip_m17": None}, {"follower_gain": 0.0}, {"trip_mv": float("inf")}):
        figures = {**good, **change}
        figures = {key: value for key, value in figures.items() if value is not None}
        with pytest.raises(sensitivity.SensitivityError):
            sensitivity.shares(figures, M17_STEP, "tt", 3.3, 60.0)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.shares(good, M17_STEP, "tt", 3.3, -60.0)


def test_a_planted_gate_source_moves_the_trip(tmp_path):
    # 2 mV on the gate of M17 acts as 2 mV more on INP, so the threshold at
    # the pins must rise by 2 mV / A_f before the channel stops firing; on
    # M18 it falls by as much
    steps = [sensitivity.Step("M17", "mos", "dvt_m17", 2e-3),
             sensitivity.Step("M18", "mos", "dvt_m18", 2e-3)]
    found = sensitivity.run([corner("tt")], (3.3,), tmp_path, 2, all_steps=steps)[("tt", 3.3)]
    assert found.shares_mv["M17"] == pytest.approx(2.0, rel=0.05)
    assert found.shares_mv["M18"] == pytest.approx(-2.0, rel=0.05)
    assert 0.6 < found.follower_gain < 1.0


# ---------------------------------------------------------------------------
#  Samples
# ---------------------------------------------------------------------------

def test_sample_spread_is_the_sample_sigma():
    assert predict.sample_spread([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        predict.sample_spread([0.05])
    for samples in (1, 0, -3):
        with pytest.raises(ValueError):
            predict.attach_samples([], samples)


def test_seeded_deck_draws_mismatch():
    deck = netlist.bench_deck(Path("benches/offset.sp"), Path("netlist/channel.spice"),
                              corner("tt"), 3.0, seed=7)
    assert ".lib cornerMOShv.lib mos_tt_mismatch" in deck and ".option seed=7" in deck
    for seed in (0, True, 1.5):
        with pytest.raises(ValueError):
            netlist.bench_deck(Path("benches/offset.sp"), Path("netlist/channel.spice"),
                               corner("tt"), 3.0, seed=seed)


def test_two_samples_differ(tmp_path):
    row = fake_row(1.0)
    predict.attach_samples([row], 2, tmp_path, 2)
    assert sorted(path.name for path in (tmp_path / "samples").iterdir()) == [
        "offset_tt_3.3_1", "offset_tt_3.3_2"]
    assert row.sampled > 0


# ---------------------------------------------------------------------------
#  Gate: the budget within 20 % of the sensitivity run
# ---------------------------------------------------------------------------

def fake_row(ratio, name="tt", vdd=3.3):
    stepped = sensitivity.Sensitivity(name, vdd, 0.0, 0.8, 50.0, {"M17": 5.0})
    return predict.OffsetRow(name, vdd, None, 0.1 * ratio, stepped)


def test_gate_just_past_each_limit():
    assert predict.offset_misses([fake_row(1.199), fake_row(0.801)]) == []
    assert [row.ratio for row in predict.offset_misses([fake_row(1.201)])] == [pytest.approx(1.201)]
    assert [row.ratio for row in predict.offset_misses([fake_row(0.799)])] == [pytest.approx(0.799)]


def test_gate_lists_the_worst_first_in_either_order():
    small, large = fake_row(1.25, "tt"), fake_row(0.6, "fs")
    assert [row.corner for row in predict.offset_misses([small, large])] == ["fs", "tt"]
    assert [row.corner for row in predict.offset_misses([large, small])] == ["fs", "tt"]


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    missing = [name for name in CORNERS if not (TABLES / f"{name}.npz").is_file()]
    assert not missing, f"tables missing, run `make tables`: {missing}"
    found = predict.compare_offset(tables=TABLES, root=tmp_path_factory.mktemp("offset"), jobs=2)
    print("\n" + predict.report_offset(found))
    return found


def test_offset_at_every_corner_and_supply(rows):
    assert {(row.corner, row.vdd) for row in rows} == {
        (name, vdd) for name in CORNERS for vdd in predict.SUPPLIES}


def test_offset_within_the_gate(rows):
    for row in rows:
        assert abs(row.error_pct) <= predict.GATE_PCT, (
            f"offset spread off by {row.error_pct:.1f} % at {row.corner} {row.vdd:g} V: "
            f"budget {row.predicted:.4f} fC, sensitivity run {row.stepped.spread_fc:.4f} fC")
