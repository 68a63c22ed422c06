"""Vce and drain figures of the case 3 power-down run, from its wrdata file."""

import sys

import numpy as np

NAMES = ["d", "c1", "c2", "c3", "c4", "g", "b1", "b2", "b3", "b4", "gm", "vlocm", "id"]
TPD = 300e-9
TLO = 1 / 915e6


def main(path):
    raw = np.loadtxt(path)
    t = raw[:, 0]
    wave = {name: raw[:, 2 * k + 1] for k, name in enumerate(NAMES)}
    vce = np.array([wave[f"c{k}"] - wave["d"] for k in range(1, 5)])

    before = (t > TPD - 100 * TLO) & (t < TPD)
    after = t >= TPD
    end = t > t[-1] - 100 * TLO

    worst = np.unravel_index(np.argmax(vce), vce.shape)
    low = np.argmin(wave["d"])
    print(f"largest vce          {vce[worst]:.4f} V, switch {worst[0] + 1}, at {t[worst[1]] * 1e9:.1f} ns")
    print(f"lowest drain         {wave['d'][low]:.4f} V at {t[low] * 1e9:.1f} ns")
    print(f"largest vce before   {vce[:, before].max():.4f} V (last 100 lo periods before pd)")
    print(f"largest vce after    {vce[:, after].max():.4f} V (from pd to the end)")
    print(f"largest vce at end   {vce[:, end].max():.4f} V (last 100 lo periods)")
    print(f"mean drain at end    {wave['d'][end].mean():.4f} V")

    # when the bias nodes and the gate pass through levels, for reading the sequence
    for name, level in [("gm", 0.05), ("g", 0.3), ("vlocm", 0.05)]:
        below = np.nonzero(after & (wave[name] < level))[0]
        when = f"{(t[below[0]] - TPD) * 1e9:.1f} ns after pd" if below.size else "never"
        print(f"v({name}) below {level} V  {when}")
    drops = np.nonzero(after & (wave["d"] < 0))[0]
    if drops.size:
        print(f"drain below 0 V      first {(t[drops[0]] - TPD) * 1e9:.1f} ns, last {(t[drops[-1]] - TPD) * 1e9:.1f} ns after pd")


if __name__ == "__main__":
    main(sys.argv[1])
