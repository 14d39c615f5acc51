"""A stand-in for `ngspice -b deck.sp` used by tests/test_benches.py (no simulation).

It reads the deck's foreach lists and prints the tagged lines a real run would print, with
fixed values. FAKE_NGSPICE_MODE picks a behaviour: good (default), exit1 (exits 1 after good
output), hang (sleeps an hour: only the run time-out ends it), error (adds an ngspice error line), short (stops before the end
line). It writes env.txt (its arguments, OMP_NUM_THREADS and the .spiceinit it found).
"""

import os
import sys
import time
from pathlib import Path


def lists(deck: str) -> dict[str, list[str]]:
    out = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "foreach":
            out[words[1]] = words[2:]
    return out


def main() -> int:
    mode = os.environ.get("FAKE_NGSPICE_MODE", "good")
    args = sys.argv[1:]
    init = Path(".spiceinit").read_text() if Path(".spiceinit").exists() else "(none)"
    Path("env.txt").write_text(
        f"args={' '.join(args)}\nOMP_NUM_THREADS={os.environ.get('OMP_NUM_THREADS', '(unset)')}\n{init}")
    if mode == "hang":
        time.sleep(3600)
    deck = Path(args[-1]).read_text()
    loops = lists(deck)
    print("Note: Compatibility modes selected: hs a")
    if "CUQ reset temp=" in deck:
        for t in loops["tc"]:
            for v in loops["vdd"]:
                print(f"CUQ reset temp={t} vdd={v} vp0=0.2 vn0=-0.2 vp=1E-07 vn=-2E-07 vd1=1E-09 vd2=2.1E-05")
    elif "CUQ reset_mc" in deck:
        for s in loops["seed"]:
            print(f"CUQ reset_mc seed={s} vp0=0.2 vn0=-0.2 vp=1E-07 vn=-2E-07 vd1=0 vd2=-3E-05")
    elif "CUQ cap_mc" in deck:
        for s in loops["seed"]:
            print(f"CUQ cap_mc seed={s} side=P c=5.002E-13")
            print(f"CUQ cap_mc seed={s} side=N c=5E-13")
    elif "CUQ cap side" in deck:
        print("CUQ cap side=P c=5.05E-13")
        print("CUQ cap side=N c=4.9E-13")
    if mode == "error":
        print("Error: no such vector vp")
    if mode != "short":
        print("CUQ end")
    print("ngspice-45 done")
    return 1 if mode == "exit1" else 0


if __name__ == "__main__":
    sys.exit(main())
