# ---------------------------------------------------------------------------
#  netlist.py : Jinja2 rendering of subcircuits and benches
# ---------------------------------------------------------------------------

from pathlib import Path

import jinja2

from llampsizer import channel, kit

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


class _Sizes:
    def __init__(self, items):
        self._items = items

    def __getattr__(self, name):
        try:
            return self._items[name].spice()
        except KeyError:
            raise jinja2.UndefinedError(f"no size for device {name}") from None


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render_block(block):
    template = environment().get_template(f"{block.name}.spice.j2")
    return template.render(mos=_Sizes(block.mos), cap=_Sizes(block.cap),
                           res=_Sizes(block.res or {}), bias=block.bias)


def write_block(sizes="design/channel.toml", block="preamp", out="netlist"):
    text = render_block(channel.load(sizes, block))
    path = Path(out) / f"{block}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_top(name="channel", out="netlist", blocks=("preamp", "shaper", "comparator")):
    # the blocks are inlined, so the file stands alone for every simulator
    parts = []
    for block in blocks:
        path = Path(out) / f"{block}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing, render the blocks first")
        parts.append(path.read_text().strip())
    text = environment().get_template(f"{name}.spice.j2").render(blocks="\n\n".join(parts))
    path = Path(out) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
#  Bench decks for the project's own runs
# ---------------------------------------------------------------------------

def bench_deck(deck, subcircuits, corner, vdd, seed=None):
    # a seed draws one mismatch sample, as signoff does
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise ValueError(f"seed must be a whole number of at least 1, not {seed!r}")
    lines = deck.read_text().splitlines()
    if not lines:
        raise ValueError(f"{deck} is empty")
    title, body = lines[0], lines[1:]

    # {vdd} is a netlist value only; .control keeps its own text. An
    # included file, in the netlist or in .control, is named from the
    # project's root, as signoff reads it.
    rendered, control = [], False
    for line in body:
        if line.strip().lower().startswith(".control"):
            control = True
        if not control:
            line = line.replace("{vdd}", f"{vdd:g}")
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            included = Path(words[1])
            if not included.is_file():
                raise ValueError(f"{deck}: included file {included} is missing")
            line = f".include {included.resolve()}"
        if line.strip().lower().startswith(".endc"):
            control = False
        rendered.append(line)

    models = kit.library_lines(corner, mismatch=seed is not None)
    if seed is not None:
        models.append(f".option seed={seed}")
    head = [title, *models, f".temp {corner.temp:g}", f".include {Path(subcircuits).resolve()}"]
    return "\n".join(head + rendered) + "\n"
