# ---------------------------------------------------------------------------
#  comparator_gain.py : stage gains of the comparator round its trip point
# ---------------------------------------------------------------------------
# A probe for doc/comparator.rst, not a gate. It sweeps the threshold of the
# whole channel at zero charge, as benches/offset.sp does, and prints the
# slopes of the comparator's inner nodes against its differential input at
# the trip point, and the swing of stage A when the limiter holds it.
#
#     .venv/bin/python doc/probes/comparator_gain.py --corner tt --vdd 3.3

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from llampsizer import kit, netlist, ngspice  # noqa: E402

CONTROL = """\
.control
set num_threads=1
dc Vdth -0.6 0.6 0.0002
let vin = v(xdut.cmp_p) - v(xdut.cmp_n)
let va = v(xdut.xcmp.a2) - v(xdut.xcmp.a1)
wrdata gain.txt vin va v(xdut.xcmp.b1) v(xdut.xcmp.b2) v(out)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=3.3)
    args = parser.parse_args()
    corner = {c.name: c for c in kit.load_corners()}[args.corner]

    work = Path(tempfile.mkdtemp(prefix="comparator_gain_"))
    deck = Path("benches/offset.sp").read_text()
    deck = deck[:deck.index("\n.control\n") + 1] + CONTROL
    path = work / "gain.sp"
    path.write_text(deck)
    result = ngspice.run_batch([ngspice.Run("gain", netlist.bench_deck(path, Path("netlist/channel.spice"),
                                                                       corner, args.vdd), ())],
                               work, 1)[0]
    result.check()
    data = np.loadtxt(result.folder / "gain.txt")
    vin, va, b1, b2, out = data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    trip = int(np.argmin(abs(out - args.vdd / 2)))
    near = slice(max(trip - 3, 0), trip + 4)

    def slope(values):
        return np.polyfit(vin[near], values[near], 1)[0]

    print(f"comparator round its trip point, {args.corner}, {args.vdd:g} V")
    print(f"  stage A, A2 - A1 over the input      {slope(va):8.1f}")
    print(f"  to B1                                {slope(b1):8.1f}")
    print(f"  to B2                                {slope(b2):8.1f}")
    print(f"  stage A swing at the sweep's ends    {va.min():+.3f} V to {va.max():+.3f} V "
          f"for {vin.min():+.3f} V to {vin.max():+.3f} V at the input")


if __name__ == "__main__":
    main()
