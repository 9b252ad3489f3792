# ---------------------------------------------------------------------------
#  test_predict.py : predicted gm and gain against ngspice
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from llampsizer import predict

TABLES = Path("build/tables")


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    missing = [path for path in (TABLES / f"{name}.npz" for name in
                                 ("tt", "ss_hot", "ff_cold", "sf", "fs")) if not path.is_file()]
    assert not missing, f"tables missing, run `make tables`: {missing}"
    found = predict.compare(tables=TABLES, root=tmp_path_factory.mktemp("predict"), jobs=2)
    print("\n" + predict.report(found))
    return found


@pytest.fixture(scope="module")
def gm_rows(tmp_path_factory):
    # gm alone, so that the strong-inversion fault runs ten operating points
    # and not the benches
    return predict.compare_gm(tables=TABLES, root=tmp_path_factory.mktemp("predict_gm"), jobs=2)


POINTS = {(corner, vdd) for corner in ("tt", "ss_hot", "ff_cold", "sf", "fs") for vdd in (3.0, 3.3)}


def test_every_corner_and_supply(rows):
    assert {(row.corner, row.vdd) for row in rows} == POINTS


def test_gm_of_m1_within_the_gate(gm_rows):
    assert {(row.corner, row.vdd) for row in gm_rows} == POINTS
    for row in gm_rows:
        error = row.error_pct("gm_m1")
        assert abs(error) <= predict.GATE_PCT, (
            f"gm of M1 off by {error:.1f} % at {row.corner} {row.vdd:g} V: predicted "
            f"{row.predicted['gm_m1'] * 1e3:.2f} mS, ngspice {row.simulated['gm_m1'] * 1e3:.2f} mS")


def test_chain_gain_within_the_gate(rows):
    for row in rows:
        error = row.error_pct("gain_mv_fc")
        assert abs(error) <= predict.GATE_PCT, (
            f"chain gain off by {error:.1f} % at {row.corner} {row.vdd:g} V: predicted "
            f"{row.predicted['gain_mv_fc']:.1f} mV/fC, ngspice {row.simulated['gain_mv_fc']:.1f} mV/fC")


def test_the_gm_run_reads_as_the_whole_comparison(rows, gm_rows):
    whole = {(row.corner, row.vdd): row for row in rows}
    for row in gm_rows:
        assert row.predicted["gm_m1"] == whole[(row.corner, row.vdd)].predicted["gm_m1"]
        assert row.simulated["gm_m1"] == whole[(row.corner, row.vdd)].simulated["gm_m1"]


def test_error_sign_and_size():
    row = predict.Row("tt", 3.3, {"gm_m1": 12.1e-3}, {"gm_m1": 10.0e-3})
    assert row.error_pct("gm_m1") == pytest.approx(21.0)
    row = predict.Row("tt", 3.3, {"gm_m1": 7.9e-3}, {"gm_m1": 10.0e-3})
    assert row.error_pct("gm_m1") == pytest.approx(-21.0)
