#!/usr/bin/env python3
"""Small-signal response of CTLE1 into CTLE2 for every pair of boost codes."""
import argparse
import os
import pathlib
import sys

import numpy as np

import kit

CODES = 8
F_START = 10e6
F_STOP = 40e9
POINTS_PER_DECADE = 60
SUMMER_LOAD = "40f"


class ResponseError(RuntimeError):
    pass


def deck_text(header, circuits):
    """One ngspice deck that sweeps all 64 code pairs in its own loop."""
    lines = [
        "ctle1 into ctle2, ac over every code pair",
        f".include {header}",
        *(f".include {path}" for path in circuits),
        ".param c1=0 c2=0",
        "vcc vcc 0 {vcc}",
        "",
        "* tail bias as the bias block delivers it",
        "ibn vcc vbn 100u",
        "xmbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u",
        "ibnh vcc vbnh 100u",
        "xmbnh vbnh vbnh 0 0 sg13_hv_nmos w=8u l=1u",
        "",
        "* code bits at the level-shifter swing",
    ]
    for stage in (1, 2):
        for bit in range(3):
            lines.append(f"vs{stage}{bit} s{stage}{bit} 0 "
                         f"{{vcc*(floor(c{stage}/{2 ** bit})-2*floor(c{stage}/{2 ** (bit + 1)}))}}")
    lines += [
        "",
        "* transmitter at the centre tap, 50 ohm a side",
        "vtp tp vct dc 0 ac 0.5",
        "vtn tn vct dc 0 ac -0.5",
        "rtp tp inp 50",
        "rtn tn inn 50",
        "xin inp inn vct vcc 0 rx_input",
        "x1 inp inn c1p c1n s10 s11 s12 vbn vbnh vcc 0 ctle1",
        "x2 c1p c1n c2p c2n s20 s21 s22 vbn vbnh vcc 0 ctle2",
        "",
        "* summer input estimate",
        f"cl1 c2p 0 {SUMMER_LOAD}",
        f"cl2 c2n 0 {SUMMER_LOAD}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "foreach i 0 1 2 3 4 5 6 7",
        "  foreach j 0 1 2 3 4 5 6 7",
        "    alterparam c1=$i",
        "    alterparam c2=$j",
        "    reset",
        f"    ac dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g}",
        "    let vin = v(inp)-v(inn)",
        "    let g1 = (v(c1p)-v(c1n))/vin",
        "    let g = (v(c2p)-v(c2n))/vin",
        "    let g1re = real(g1)",
        "    let g1im = imag(g1)",
        "    let gre = real(g)",
        "    let gim = imag(g)",
        "    wrdata ac_$i$j g1re g1im gre gim",
        "  end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_table(path):
    """Frequency and two complex gains from one wrdata file."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ResponseError(f"{path}: missing")
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise ResponseError(f"{path}: empty")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ResponseError(f"{path}: unreadable data") from error
    wanted = ["frequency", "g1re", "g1im", "gre", "gim"]
    if names != wanted or data.shape[1] != len(wanted) or data.shape[0] < 2:
        raise ResponseError(f"{path}: expected columns {wanted}, got {names} {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ResponseError(f"{path}: non-finite values")
    freq = data[:, 0]
    return freq, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def collect(run_dir, codes=CODES):
    """Stack the per-pair tables into [ctle1_code, ctle2_code, freq] arrays."""
    freq = None
    gain = gain1 = None
    for first in range(codes):
        for second in range(codes):
            f, g1, g = read_table(pathlib.Path(run_dir) / f"ac_{first}{second}")
            if freq is None:
                freq = f
                gain = np.zeros((codes, codes, f.size), complex)
                gain1 = np.zeros_like(gain)
            elif f.shape != freq.shape or not np.allclose(f, freq, rtol=1e-9):
                raise ResponseError(f"code pair {first}{second}: frequency grid differs")
            gain[first, second] = g
            gain1[first, second] = g1
    return freq, gain, gain1


def level_db(freq, gain, at):
    """Gain in dB at one frequency, interpolated on a log frequency axis."""
    freq = np.asarray(freq, float)
    if at < freq[0] or at > freq[-1]:
        raise ResponseError(f"{at:g} Hz is outside {freq[0]:g} to {freq[-1]:g} Hz")
    magnitude = 20 * np.log10(np.abs(gain))
    return float(np.interp(np.log10(at), np.log10(freq), magnitude))


def boost_db(freq, gain, at=8e9):
    """Gain at `at` over the gain at the lowest frequency, in dB."""
    return level_db(freq, gain, at) - 20 * np.log10(abs(gain[0]))


def bandwidth_hz(freq, gain, drop_db=3.0):
    """First frequency above the peak where the gain falls drop_db under its DC value."""
    magnitude = 20 * np.log10(np.abs(gain))
    limit = magnitude[0] - drop_db
    peak = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[peak:] < limit)[0]
    if below.size == 0:
        return float("inf")
    k = peak + below[0]
    if k == 0:
        return float(freq[0])
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = magnitude[k - 1], magnitude[k]
    return float(10 ** (x0 + (limit - y0) * (x1 - x0) / (y1 - y0)))


def write_npz(path, freq, gain, gain1, corner):
    freq = np.asarray(freq, float)
    gain = np.asarray(gain, complex)
    if freq.ndim != 1 or gain.shape != (CODES, CODES, freq.size):
        raise ResponseError(f"gain shape {gain.shape} does not fit {freq.size} points")
    if np.any(np.diff(freq) <= 0):
        raise ResponseError("frequencies are not increasing")
    np.savez(path, freq=freq, gain=gain, gain_ctle1=np.asarray(gain1, complex), corner=corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("CORNER", "tt"))
    parser.add_argument("--build", default=str(kit.ROOT / "build" / "frontend"))
    args = parser.parse_args(argv)

    run_dir = pathlib.Path(args.build) / f"ctle_ac_{args.corner}"
    header = kit.prepare(run_dir, kit.corner_settings(args.corner))
    for stale in run_dir.glob("ac_[0-9][0-9]"):
        stale.unlink()
    circuits = [kit.ROOT / "circuits" / f"{name}.sp" for name in ("rx_input", "ctle1", "ctle2")]
    deck = run_dir / "ctle_ac.sp"
    deck.write_text(deck_text(header, circuits))
    kit.run_ngspice(deck, run_dir)

    freq, gain, gain1 = collect(run_dir)
    target = pathlib.Path(args.build) / f"ctle_ac_{args.corner}.npz"
    write_npz(target, freq, gain, gain1, args.corner)

    print(f"corner {args.corner}: boost at 8 GHz over DC, dB (rows ctle1 code, columns ctle2 code)")
    print("      " + "".join(f"{j:7d}" for j in range(CODES)))
    for i in range(CODES):
        print(f"{i:5d} " + "".join(f"{boost_db(freq, gain[i, j]):7.2f}" for j in range(CODES)))
    dc = 20 * np.log10(np.abs(gain[:, :, 0]))
    bandwidth = np.array([[bandwidth_hz(freq, gain[i, j]) for j in range(CODES)] for i in range(CODES)])
    print(f"DC gain {dc.min():.2f} to {dc.max():.2f} dB, "
          f"least bandwidth {bandwidth.min() / 1e9:.1f} GHz, wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
