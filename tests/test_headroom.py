# ---------------------------------------------------------------------------
#  test_headroom.py : saturation margins of the preamplifier
# ---------------------------------------------------------------------------

import pytest

from llampsizer import headroom, kit, ngspice


# ---------------------------------------------------------------------------
#  Judging
# ---------------------------------------------------------------------------

def test_limit_edges():
    assert headroom.faults({"m4": 0.100}) == []
    assert len(headroom.faults({"m4": 0.099})) == 1
    assert len(headroom.faults({"m4": float("nan")})) == 1


@pytest.mark.parametrize("values", [{"m1": 0.30, "m4": 0.12}, {"m4": 0.12, "m1": 0.30}])
def test_worst_in_both_orders(values):
    assert headroom.worst(values) == ("m4", pytest.approx(0.12))


def test_nothing_to_judge_fails():
    with pytest.raises(ValueError):
        headroom.worst({})


def test_margin_is_vds_less_vdsat():
    assert headroom.margins({"m1": (0.8, 0.1)}) == {"m1": pytest.approx(0.7)}


# ---------------------------------------------------------------------------
#  Reading the log
# ---------------------------------------------------------------------------

def test_read_pairs():
    assert headroom.read_pairs("x\nmargin_m1 = 0.5 0.1\n") == {"m1": (0.5, 0.1)}


@pytest.mark.parametrize("text", ["nothing here\n", "margin_m1 = 0.5 0.1\nmargin_m1 = 0.4 0.1\n",
                                  "margin_m1 = 0.5 abc\n"])
def test_bad_logs_fail(text):
    with pytest.raises(ValueError):
        headroom.read_pairs(text)


def test_diodes_are_left_out():
    text = ("XMA D G S B sg13_hv_nmos w=1u l=1u ng=1\n"
            "XMB G G S B sg13_hv_nmos w=1u l=1u ng=1\n")
    assert headroom.devices(text) == {"ma": "sg13_hv_nmos"}
    with pytest.raises(ValueError):
        headroom.devices("XMB G G S B sg13_hv_nmos w=1u l=1u ng=1\n")


# ---------------------------------------------------------------------------
#  The preamplifier at every corner and supply
# ---------------------------------------------------------------------------

def test_preamp_saturated_everywhere(tmp_path):
    table = headroom.run("netlist/preamp.spice", tmp_path, jobs=2)
    assert len(table) == 10
    for case, values in table.items():
        assert len(values) == 11
        assert headroom.faults(values) == [], case


# ---------------------------------------------------------------------------
#  One point against a hand calculation
# ---------------------------------------------------------------------------

def test_margins_against_hand_calculation(tmp_path):
    corner = {c.name: c for c in kit.load_corners()}["tt"]
    text, _ = headroom.deck("netlist/preamp.spice", corner, 3.3)
    extra = ["let vd1 = v(xdut.d1)", "let vpb = v(xdut.pb)", "let vout = v(out)",
             "let id1 = @n.xdut.xm1.nsg13_hv_nmos[ids]",
             "let gm1 = @n.xdut.xm1.nsg13_hv_nmos[gm]",
             "let id5 = abs(@n.xdut.xm5.nsg13_hv_pmos[ids])",
             "let gm5 = @n.xdut.xm5.nsg13_hv_pmos[gm]"]
    extra += [f'echo "{name} = ${"&"}{name}"' for name in ("vd1", "vpb", "vout", "id1", "gm1",
                                                           "id5", "gm5")]
    text = text.replace(".endc", "\n".join(extra) + "\n.endc")
    run = ngspice.Run("hand", text, ("vd1", "vpb", "vout", "id1", "gm1", "id5", "gm5"))
    result = ngspice.run_batch([run], tmp_path, 1)[0].check()
    pairs = headroom.read_pairs((result.folder / ngspice.LOG).read_text())
    node = result.figures

    # VDS from the node voltages, so a swapped sense shows
    assert pairs["m1"][0] == pytest.approx(node["vd1"], abs=1e-3)
    assert pairs["m4"][0] == pytest.approx(node["vpb"] - node["vout"], abs=1e-3)

    # VDSAT near 2 ID / gm, within 40 %, so a factor of 2 shows
    assert pairs["m1"][1] == pytest.approx(2 * node["id1"] / node["gm1"], rel=0.4)
    assert pairs["m5"][1] == pytest.approx(2 * node["id5"] / node["gm5"], rel=0.4)
