# ---------------------------------------------------------------------------
#  noise.py : noise contributions of each device at the comparator input
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from llampsizer import kit, netlist, ngspice

RAW   = "noise.raw"
TOTAL = re.compile(r"^onoise_n\.xdut\.(?P<device>\S+?)\.n(?:sg13_hv_[np]mos|r1|c1)$")


class NoiseError(ValueError):
    pass


def read_raw(text):
    # ngspice ASCII raw file of one real plot
    try:
        head, body = text.split("Values:", 1)
        points = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M)[1])
        count = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M)[1])
    except (ValueError, TypeError) as error:
        raise NoiseError(f"not an ngspice raw file ({error})") from None
    names = re.findall(r"^\t\d+\t([^\t]+)\t", head, re.M)
    if len(names) != count:
        raise NoiseError(f"raw file lists {len(names)} of {count} variables")
    words = body.split("Title:")[0].split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"raw file holds {len(words)} values, not {points} points of {count}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseError("raw file holds a value that is not a number") from None
    return dict(zip(names, table.T))


def shares(vectors):
    frequency = vectors.get("frequency")
    if frequency is None:
        raise NoiseError("raw file has no frequency")
    power = {}
    for name, density in vectors.items():
        match = TOTAL.match(name)
        if match:
            power[match["device"]] = float(np.trapezoid(density ** 2, frequency))
    total = sum(power.values())
    if not power or not total > 0:
        raise NoiseError("no device noise in the raw file")
    return {device: value / total for device, value in
            sorted(power.items(), key=lambda item: item[1], reverse=True)}


def run(channel, corner, vdd, root, bench="benches/noise.sp"):
    deck = Path(bench).read_text()
    # a summary count after the sweep makes ngspice keep each device's noise
    deck, found = re.subn(r"^(noise\s.*\S)\s*$", r"\1 1", deck, count=1, flags=re.M)
    if not found:
        raise NoiseError(f"{bench} has no noise line")
    deck = deck.replace('echo "enc_e = $&enc_e"',
                        f'echo "enc_e = $&enc_e"\nsetplot noise1\nset filetype=ascii\nwrite {RAW} all')
    folder = Path(root)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "noise_split.sp"
    source.write_text(deck)
    text = netlist.bench_deck(source, Path(channel), corner, vdd)
    result = ngspice.run_batch([ngspice.Run(f"noise_split_{corner.name}_{vdd:g}", text,
                                            ("enc_e",))], folder, 1)[0].check()
    raw = result.folder / RAW
    if not raw.is_file():
        raise NoiseError(f"{raw} was not written")
    return result.figures["enc_e"], shares(read_raw(raw.read_text()))
