# ---------------------------------------------------------------------------
#  test_cli.py : refusal of broken design files by the commands
# ---------------------------------------------------------------------------

import contextlib
import io
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from llampsizer import channel, cli

ROOT    = Path(__file__).parents[1]
DESIGN  = ROOT / "design" / "channel.toml"
REFUSED = 2

# Each command with the design file in the option that names it, and every
# output under out so that a refusal can be seen to leave nothing behind
COMMANDS = {
    "netlist": lambda design, out: ["netlist", "--sizes", design, "--out", out],
    "layout":  lambda design, out: ["layout", "--sizes", design, "--out", out],
    "refine":  lambda design, out: ["refine", "--start", design, "--out", out],
    "predict": lambda design, out: ["predict", "--sizes", design, "--runs", out],
}


# ---------------------------------------------------------------------------
#  Helpers
# ---------------------------------------------------------------------------

def run_process(*words):
    return subprocess.run([sys.executable, "-m", "llampsizer", *map(str, words)], cwd=ROOT,
                          capture_output=True, text=True)


def run(*words):
    """The command in this process, its exit status and output caught as
    the interpreter would give them; an exception that escapes fails the test."""
    stdout, stderr = io.StringIO(), io.StringIO()
    code = 0
    with contextlib.chdir(ROOT), contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            cli.main([str(word) for word in words])
        except SystemExit as leaving:
            if isinstance(leaving.code, str):
                print(leaving.code, file=sys.stderr)
                code = 1
            else:
                code = leaving.code or 0
    return subprocess.CompletedProcess(words, code, stdout.getvalue(), stderr.getvalue())


def refusal(result):
    """The one line of a refused command, after its exit status is checked."""
    assert "Traceback" not in result.stderr, result.stderr
    assert result.returncode == REFUSED, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    return lines[0]


def edited(tmp_path, table, key, value):
    """Copy of the committed design with one entry of one table set to value."""
    lines = DESIGN.read_text().splitlines()
    start = lines.index(f"[{table}]")
    for index in range(start + 1, len(lines)):
        assert not lines[index].startswith("["), f"{table} has no {key}"
        if re.match(rf"{key}\s*=", lines[index]):
            lines[index] = f"{key} = {value}"
            break
    path = tmp_path / "channel.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def rule_of(path, block):
    """Message of the validator itself on one block of a design file."""
    with pytest.raises(channel.SizeError) as caught:
        channel.from_data(tomllib.loads(path.read_text())[block], block)
    return str(caught.value)


def garbled(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[preamp.mos.M1\n")
    return path


# ---------------------------------------------------------------------------
#  Rule breaks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("command", COMMANDS)
def test_rule_break_is_refused(tmp_path, command):
    design = edited(tmp_path, "preamp.mos.M1", "w", -5)
    rule = rule_of(design, "preamp")
    assert rule.startswith("preamp.mos.M1: ")

    out = tmp_path / "out"
    line = refusal(run(*COMMANDS[command](design, out)))
    assert line == f"llampsizer {command}: {design}: {rule}"
    assert not out.exists()


def test_entry_point_refuses_with_one_line_and_status_2(tmp_path):
    design = edited(tmp_path, "preamp.mos.M1", "w", -5)
    line = refusal(run_process("netlist", "--sizes", design, "--out", tmp_path / "out"))
    assert line == f"llampsizer netlist: {design}: {rule_of(design, 'preamp')}"


@pytest.mark.parametrize("length, good", [(0.45, True), (0.44, False)])
def test_length_at_and_just_past_the_minimum(tmp_path, length, good):
    design = edited(tmp_path, "preamp.mos.M1", "l", length)
    result = run("netlist", "--sizes", design, "--out", tmp_path / "out")
    if good:
        assert result.returncode == 0, result.stderr
        assert (tmp_path / "out" / "preamp.spice").is_file()
    else:
        assert refusal(result) == f"llampsizer netlist: {design}: {rule_of(design, 'preamp')}"


def test_rule_break_in_the_last_block_writes_nothing(tmp_path):
    design = edited(tmp_path, "comparator.mos.M17", "w", -5)
    line = refusal(run("netlist", "--sizes", design, "--out", tmp_path / "out"))
    assert line == f"llampsizer netlist: {design}: {rule_of(design, 'comparator')}"
    assert not (tmp_path / "out").exists()


# ---------------------------------------------------------------------------
#  Garbled and missing files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("command", COMMANDS)
def test_garbled_file_is_refused(tmp_path, command):
    design = garbled(tmp_path)
    out = tmp_path / "out"
    line = refusal(run(*COMMANDS[command](design, out)))
    assert line.startswith(f"llampsizer {command}: {design}: not TOML, ")
    assert "line 1" in line
    assert not out.exists()


@pytest.mark.parametrize("command", COMMANDS)
def test_missing_file_is_refused(tmp_path, command):
    design = tmp_path / "none.toml"
    out = tmp_path / "out"
    line = refusal(run(*COMMANDS[command](design, out)))
    assert line == f"llampsizer {command}: {design}: No such file or directory"
    assert not out.exists()


@pytest.mark.parametrize("content, says", [
    (b"\xff\xfe[preamp]\n", "not UTF-8 text"),
    (b"preamp = 5\n", "preamp: not a table of bias, mos, cap and res tables"),
    (b"[preamp.mos]\nM1 = 5\n", "preamp.mos.M1: needs type, w, l and ng"),
])
def test_file_of_the_wrong_shape_is_refused(tmp_path, content, says):
    design = tmp_path / "channel.toml"
    design.write_bytes(content)
    line = refusal(run("netlist", "--sizes", design, "--out", tmp_path / "out"))
    assert line.startswith(f"llampsizer netlist: {design}: {says}")


# ---------------------------------------------------------------------------
#  Study storage
# ---------------------------------------------------------------------------

def test_postgres_storage_without_its_driver_is_refused(tmp_path, monkeypatch):
    # the driver's import fails here whether or not it is installed
    monkeypatch.setitem(sys.modules, "psycopg2", None)
    url = "postgresql+psycopg2://user@localhost/db"
    out = tmp_path / "out"
    line = refusal(run("refine", "--start", DESIGN, "--storage", url, "--out", out))
    assert line.startswith(f"llampsizer refine: storage {url}: ")
    assert "psycopg2 is not installed" in line
    assert ".[postgres]" in line
    assert not out.exists()


def test_refine_bound_under_the_least_mim_side_is_refused(tmp_path):
    text = DESIGN.read_text()
    changed, count = re.subn(r'(name\s*=\s*"c3"\nsizes\s*=\s*\["shaper\.cap\.C3\.side"\]\nlow\s*=\s*)\S+',
                             r"\g<1>2.395", text)
    assert count == 1
    path = tmp_path / "channel.toml"
    path.write_text(changed)
    line = refusal(run("refine", "--start", DESIGN, "--variables", path, "--out", tmp_path / "out"))
    assert re.search(r"c3: low = 2.395 is not drawable, shaper\.cap\.C3: .*TM1\.a", line), line
    assert not (tmp_path / "out").exists()
