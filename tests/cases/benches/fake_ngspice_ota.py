"""A stand-in for `ngspice -b deck.sp` on the OTA's bench decks, used by
tests/test_benches_ota.py (no simulation).

It reads the deck's foreach lists, its `tran` stop time and its tagged echo line, and prints the
tagged lines a real run would print, with fixed values: the integrator's reference runs step
the output to -0.38 V (ref_a, period 3) and +0.385 V (ref_b, period 5) and the short run 10 uV
less (settle 2.5e-5), the output CM is
-1 mV (period 3) and +2 mV (period 5), 92 uA from VDD (55 uA in the az window, 145 uA in the int
window), 12 mV across the OTA's inputs at each step; a start-up's CM is 0.1 V for the first
three periods and -3 mV after, its outputs at t = 0 where the start puts them.
FAKE_NGSPICE_MODE picks a behaviour: good (default), exit1 (exits 1 after good output), error
(adds an ngspice error line), short (stops before the end line), never (a start-up's CM ends
outside any window: 0.1 V throughout), nan (one value NaN).
It writes env.txt (its arguments, OMP_NUM_THREADS and the .spiceinit it found).
"""

import os
import re
import sys
from pathlib import Path


def lists(deck: str) -> dict[str, list[str]]:
    out = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "foreach":
            out[words[1]] = words[2:]
    return out


def seconds(text: str) -> float:
    assert text.endswith("n"), text
    return float(text[:-1]) * 1e-9


def main() -> int:
    mode = os.environ.get("FAKE_NGSPICE_MODE", "good")
    args = sys.argv[1:]
    init = Path(".spiceinit").read_text() if Path(".spiceinit").exists() else "(none)"
    Path("env.txt").write_text(
        f"args={' '.join(args)}\nOMP_NUM_THREADS={os.environ.get('OMP_NUM_THREADS', '(unset)')}\n{init}")
    deck = Path(args[-1]).read_text()
    loops = lists(deck)
    tran = next(line.split() for line in deck.splitlines() if line.split()[:1] == ["tran"])
    tstop = seconds(tran[2])
    end = f"steps=7000 tend={tstop:.6g}"
    print("Note: Compatibility modes selected: hs a")
    tag = re.search(r'echo "CUQ (\w+)', deck)
    assert tag is not None
    name = tag.group(1)
    nan = "nan" if mode == "nan" else "-0.001"
    if name.startswith("azi"):
        if name.endswith("_ref_a"):
            vals = f"vdr=-0.38 vxr=-0.012 vos=1e-05 {end}"
        elif name.endswith("_ref_b"):
            vals = f"vdr=0.385 vxr=0.012 vos=1e-05 {end}"
        else:
            vals = (f"vda=-0.37999 vdb=0.38499 cma={nan} cmb=0.002 vxa=-0.012 vxb=0.012 vos=1e-05 "
                    f"iper=9.2e-05 iaz=5.5e-05 iint=0.000145 {end}")
        if name.startswith("azi_mc"):
            for s in loops["seed"]:
                print(f"CUQ {name} seed={s} {vals}")
        else:
            for t in loops["tc"]:
                for v in loops["vdd"]:
                    print(f"CUQ {name} temp={t} vdd={v} {vals}")
    elif name == "startup":
        start = re.search(r"start=(\w+)", deck)
        vdd = re.search(r"vdd=([0-9.]+)", deck.split('echo "CUQ startup', 1)[1])
        assert start is not None and vdd is not None
        n = len(re.findall(r"meas tran cm\d+ ", deck))
        cms = [0.1 if k < 3 or mode == "never" else -0.003 for k in range(n)]
        text = " ".join(f"cm{k}={x:g}" for k, x in enumerate(cms))
        vo0 = vdd.group(1) if start.group(1) == "outputs_at_vdd" else "0"
        for t in loops["tc"]:
            print(f"CUQ startup start={start.group(1)} temp={t} vdd={vdd.group(1)} {text} vo0={vo0} {end}")
    if mode == "error":
        print("Error: no such vector vd")
    if mode != "short":
        print("CUQ end")
    print("ngspice-45 done")
    return 1 if mode == "exit1" else 0


if __name__ == "__main__":
    sys.exit(main())
