"""Stand-in for ngspice -b run.sp on a whole-slicer deck of benches/whole_slicer.py.

The middle slice decides +1 when the input lies above the threshold of the node
that carries the added load, from THRESHOLDS. A deck with its load on x1.broken
fails as ngspice does. A run in a folder that another run is using, or without
one thread in its .spiceinit, fails too.
"""

import pathlib
import re
import sys
import time

THRESHOLDS = {"x1.first": 1.25e-3, "x1.second": -3.5e-3, "x1.third": 0.5e-3}


def value(text, pattern):
    found = re.search(pattern, text, re.M)
    if not found:
        print(f"Error: no match for {pattern}")
        sys.exit(1)
    return found.group(1)


def main():
    here = pathlib.Path.cwd()
    if sys.argv[1:] != ["-b", "run.sp"]:
        print(f"Error: arguments {sys.argv[1:]}")
        sys.exit(1)
    if "set num_threads=1" not in (here / ".spiceinit").read_text():
        print("Error: .spiceinit does not set one thread")
        sys.exit(1)
    busy = here / "busy"
    if busy.exists():
        print(f"Error: another run is using {here}")
        sys.exit(1)
    busy.write_text("")
    try:
        deck = (here / "run.sp").read_text()
        vdd = float(value(deck, r"^vdd_source vdd 0 (\S+)$"))
        vd = float(value(deck, r"^vinp_source inp_source 0 (\S+)$")) - \
            float(value(deck, r"^vinn_source inn_source 0 (\S+)$"))
        node = value(deck, r"^cextra (\S+) 0 \S+$")
        if node == "x1.broken":
            print("Error: could not find a valid modelname")
            sys.exit(1)
        # a short wait lets runs of other folders overlap this one
        time.sleep(0.01)
        rise = vd > THRESHOLDS[node]
        times = [0.0, 1.0e-9, 1.1e-9, 2.0e-9, 3.0e-9, 3.1e-9, 4.0e-9]
        latch = [0.0, 0.0, vdd, vdd, vdd, 0.0, 0.0]
        low = [vdd, vdd, vdd, 0.0, 0.0, vdd, vdd]
        high = [vdd] * len(times)
        outp, outn = (high, low) if rise else (low, high)
        rows = ["time v(x1.latch) v(x1.outp_middle) v(x1.outn_middle)"]
        rows += [f"{t:.6e} {a:.6e} {b:.6e} {c:.6e}"
                 for t, a, b, c in zip(times, latch, outp, outn)]
        (here / "run.txt").write_text("\n".join(rows) + "\n")
        print("ngspice stand-in done")
    finally:
        busy.unlink()


if __name__ == "__main__":
    main()
