# ---------------------------------------------------------------------------
#  test_kit.py : kit paths, corners and library lines
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from llampsizer import kit

LIMITS = Path(__file__).parents[1] / "signoff" / "channel.limits.toml"

CORNER = """
kit = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "{process}"
vdd     = 3.3
temp    = 27
res     = "{res}"
"""


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
#  Corners
# ---------------------------------------------------------------------------

def test_corner_names():
    corners = kit.load_corners(LIMITS)
    assert [corner.name for corner in corners] == ["tt", "ss_hot", "ff_cold", "sf", "fs"]


def test_ss_hot_lines():
    corners = {corner.name: corner for corner in kit.load_corners(LIMITS)}
    assert kit.library_lines(corners["ss_hot"]) == [".lib cornerMOShv.lib mos_ss",
                                                    ".lib cornerRES.lib res_wcs",
                                                    ".lib cornerCAP.lib cap_wcs"]
    assert kit.library_lines(corners["tt"], mismatch=True) == [
        ".lib cornerMOShv.lib mos_tt_mismatch",
        ".lib cornerRES.lib res_typ_mismatch",
        ".lib cornerCAP.lib cap_typ_mismatch"]


def test_lines_name_kit_sections():
    models   = kit.ngspice_folder() / "models"
    sections = {}
    for line in (line for corner in kit.load_corners(LIMITS) for mismatch in (False, True)
                 for line in kit.library_lines(corner, mismatch)):
        _, library, section = line.split()
        if library not in sections:
            text = (models / library).read_text()
            sections[library] = set(re.findall(r"^\.lib\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
        assert section in sections[library], line


# ---------------------------------------------------------------------------
#  Refusals
# ---------------------------------------------------------------------------

def test_other_kit_refused(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.check_kit("nokit")
    path = write(tmp_path, CORNER.format(process="tt", res="typ").replace(kit.KIT, "nokit"))
    with pytest.raises(kit.KitError, match="nokit"):
        kit.load_corners(path)


def test_missing_file(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        kit.load_corners(tmp_path / "limits.toml")


def test_garbled_file(tmp_path):
    path = write(tmp_path, CORNER.format(process="tt", res="typ") + "[[corner]\nname = \n")
    with pytest.raises(kit.KitError, match="does not parse"):
        kit.load_corners(path)


@pytest.mark.parametrize("process, res, words", [("xx", "typ", "unknown process"),
                                                 ("tt", "worst", "unknown res")])
def test_unknown_values(tmp_path, process, res, words):
    path = write(tmp_path, CORNER.format(process=process, res=res))
    with pytest.raises(kit.KitError, match=words):
        kit.load_corners(path)


def test_misspelt_key(tmp_path):
    path = write(tmp_path, CORNER.format(process="tt", res="typ").replace("res ", "rse "))
    with pytest.raises(kit.KitError, match="unknown keys"):
        kit.load_corners(path)


# ---------------------------------------------------------------------------
#  Paths and environment
# ---------------------------------------------------------------------------

def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.pdk_root()


def test_kit_folder_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="missing"):
        kit.pdk_root()


def test_spiceinit_and_environment():
    text = kit.spiceinit_text()
    assert "psp103.osdi" in text
    assert text.endswith("\nset num_threads=1\n")
    environment = kit.environment()
    assert environment["PDK"] == kit.KIT
    assert environment["OMP_NUM_THREADS"] == "1"
    assert (Path(environment["PDK_ROOT"]) / kit.KIT).is_dir()


# ---------------------------------------------------------------------------
#  MIM capacitance per grade
# ---------------------------------------------------------------------------

def test_cmim_capacitance_per_grade():
    assert kit.cmim_area_cap("typ") == pytest.approx(1.5e-15)
    assert kit.cmim_area_cap("wcs") == pytest.approx(1.1 * 1.5e-15)
    assert kit.cmim_area_cap("bcs") == pytest.approx(0.9 * 1.5e-15)
    with pytest.raises(kit.KitError):
        kit.cmim_area_cap("nominal")


# ---------------------------------------------------------------------------
#  rppd resistance and body capacitance
# ---------------------------------------------------------------------------

def test_rppd_resistance_by_hand():
    # 260 ohm/sq over 0.5 + 0.006 + 0.006 um (weff, then r3_cmc's xw), and
    # 35e-6 ohm m / 0.5 um = 70 ohm at each end: 253.9 + 140 = 393.9 ohm
    assert kit.rppd_ohms(0.5, 0.5) == pytest.approx(393.9, abs=0.1)
    assert kit.rppd_model()["growth"] == pytest.approx(0.012)
    assert kit.rppd_ohms(0.5, 0.5, "wcs") > kit.rppd_ohms(0.5, 0.5) > kit.rppd_ohms(0.5, 0.5, "bcs")
    with pytest.raises(kit.KitError):
        kit.rppd_sheet("nominal")


def test_rppd_resistance_against_ngspice(tmp_path):
    # a narrow and a wide resistor, where the width growth weighs 2.4 % and 0.6 %
    from llampsizer import ngspice
    sizes = {"narrow": (0.5, 115.0), "wide": (2.0, 19.05)}
    lines = ["rppd resistance", ".lib cornerRES.lib res_typ"]
    for tag, (w, l) in sizes.items():
        lines += [f"V{tag} {tag} 0 1", f"X{tag} {tag} 0 0 rppd w={w:g}u l={l:g}u"]
    lines += [".control", "op"] + [f'echo "{tag} = $&i(v{tag})"' for tag in sizes]
    lines += [".endc", ".end", ""]
    result = ngspice.run_batch([ngspice.Run("rppd", "\n".join(lines), tuple(sizes))],
                               tmp_path, 1)[0].check()
    for tag, (w, l) in sizes.items():
        assert kit.rppd_ohms(w, l) == pytest.approx(-1 / result.figures[tag], rel=1e-3), tag


def test_rppd_body_capacitance_against_ngspice(tmp_path):
    from llampsizer import ngspice
    deck = "\n".join([
        "rppd body capacitance", ".lib cornerRES.lib res_typ",
        "Vin a 0 dc 0 ac 1", "XR a a 0 rppd w=0.5u l=486.3u",
        ".control", "ac lin 1 1e7 1e7", "let body = -imag(i(vin)) / (2 * pi * 1e7)",
        'echo "body = $&body"', ".endc", ".end", ""])
    result = ngspice.run_batch([ngspice.Run("body", deck, ("body",))], tmp_path, 1)[0].check()
    assert 2 * kit.rppd_end_cap(0.5, 486.3) == pytest.approx(result.figures["body"], rel=0.02)


def test_rppd_model_refuses_a_short_or_missing_file():
    # the mismatch test case holds weff and xw but no head length or capacitances
    cases = Path("tests/cases/offset_budget")
    with pytest.raises(kit.KitError, match="lhead"):
        kit.rppd_model(cases / "rppd_garbled.lib")
    with pytest.raises(kit.KitError, match="missing"):
        kit.rppd_model(cases / "no_such.lib")
