#!/usr/bin/env python3
"""Small-signal response of CTLE1 into CTLE2 for every pair of boost codes."""
import argparse
import os
import pathlib
import sys

import numpy as np

import kit
import rawfile

CODES = 8
F_START = 10e6
F_STOP = 100e9
POINTS_PER_DECADE = 60
# Noise at the summer input is integrated to 40 GHz, well past the CTLE's roll-off, because
# nothing between the summer input and the latch is modelled as a filter. The budget and the
# model's noise_v both take this one figure.
NOISE_BAND = 40e9
NOISE_STOP = 50e9
NOISE_POINTS_PER_DECADE = 20
# taps and trims at code zero keep a trickle so that their emitter nodes stay defined
TRICKLE = 0.5e-6
DAC_NODES = ("t1_0p", "t1_0n", "t1_1p", "t1_1n", "t2_0p", "t2_0n", "t2_1p", "t2_1n",
             "t3_0p", "t3_0n", "t3_1p", "t3_1n", "tr0p", "tr0n", "tr1p", "tr1n")


class ResponseError(RuntimeError):
    pass


def summer_load_lines():
    """dfe_core as CTLE2's load: both summers and the mute device, mute off, clock static."""
    return [
        "* next stage: both summers and the mute switch, mute off",
        "vmute mute_h 0 0",
        "vckp ck0p 0 {vcc-0.9}",
        "vckn ck0n 0 {vcc-1.2}",
        *(f"v{name}p {name}p 0 {{vcc}}\nv{name}n {name}n 0 {{vcc-0.3}}"
          for name in ("l2_0", "l2_1", "l3_0", "l3_1")),
        *(f"i{node} {node} 0 {TRICKLE:g}" for node in DAC_NODES),
        "xdfe c2p c2n mute_h ck0p ck0n s0p s0n s1p s1n d0p d0n d1p d1n",
        "+ l2_0p l2_0n l2_1p l2_1n l3_0p l3_0n l3_1p l3_1n",
        "+ t1_0p t1_0n t1_1p t1_1n t2_0p t2_0n t2_1p t2_1n t3_0p t3_0n t3_1p t3_1n",
        "+ tr0p tr0n tr1p tr1n vbn vbnh vcc 0 dfe_core",
    ]


def deck_text(header, circuits, nodeset=None):
    """One ngspice deck that sweeps all 64 code pairs in its own loop, with an optional
    file of .nodeset lines as every operating point's first guess.

    circuits must hold rx_input, ctle1, ctle2 and dfe_core.
    """
    lines = [
        "ctle1 into ctle2, ac over every code pair",
        f".include {header}",
        *(f".include {path}" for path in circuits),
        ".param c1=0 c2=0",
        *([f".include {nodeset}"] if nodeset else []),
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
        "x1 inp inn c1p c1n s10 s11 s12 vbn vbnh mute_h vcc 0 ctle1",
        "x2 c1p c1n c2p c2n s20 s21 s22 vbn vbnh mute_h vcc 0 ctle2",
        "",
        *summer_load_lines(),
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
        f"    noise v(c2p,c2n) vtp dec {NOISE_POINTS_PER_DECADE} {F_START:g} {NOISE_STOP:g}",
        "    setplot previous",
        "    let density = onoise_spectrum",
        "    wrdata noise_$i$j density",
        "  end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def guess_deck_text(header, circuits, nodeset=None):
    """The same circuit at code pair (0, 0), its operating point written to guess.raw."""
    text = deck_text(header, circuits, nodeset)
    return text[:text.index(".control\n")] + \
        ".control\nset filetype=binary\nop\nwrite guess.raw all\n.endc\n.end\n"


def nodeset_text(raw):
    """.nodeset lines for every node voltage of an operating point; device-internal
    nodes (with '#') cannot take one."""
    return "".join(f".nodeset {name}={float(value[0]):.12g}\n" for name, value in raw.items()
                   if name.startswith("v(") and "#" not in name)


STEPPING = ("gmin stepping", "source stepping")
# nodes that only the power-up deck holds
POWER_UP_NODES = ("_held)", "(startup)", "(pace)")


def powered_up_guess(run_dir, header, circuits):
    """Node voltages at code pair (0, 0) at the end of a power-up from zero, in the form of
    guess.raw, and the CPU seconds."""
    text = guess_deck_text(header, circuits)
    data, cpu = kit.from_power_up(run_dir, header, "guess_power_up", text, 0.0)
    nodes = {name: values[-1:] for name, values in data.items()
             if name.startswith("v(") and not name.endswith(POWER_UP_NODES)}
    return nodes, cpu


def run(run_dir, header, circuits, power_up=False):
    """The operating point at code pair (0, 0), then the 64-pair deck seeded with it;
    returns the CPU seconds of every deck.

    From zero, Newton fails on this deck, and each of its 128 operating points took gmin
    or source stepping (about 0.5 s each at tt). From the seed Newton converges in a few
    iterations at tt and fast, to the same point within the printed digits. At slow it
    does not, and stepping from the seed is five times slower than from zero, so a seed
    that needs stepping on its own point again, or fails there, is dropped.

    Where no method finds the point at (0, 0) (ss devices at 25 C), the seed is read at
    the end of a power-up from zero instead, and it must then carry Newton alone.
    With power_up the seed comes from the power-up at every corner.
    """
    run_dir = pathlib.Path(run_dir)
    guess = run_dir / "ctle_guess.sp"
    guess.write_text(guess_deck_text(header, circuits))
    started = power_up
    cpu = 0.0
    if not power_up:
        before = kit.children_cpu()
        try:
            _, cpu = kit.run_ngspice(guess, run_dir)
        except RuntimeError as error:
            if not kit.no_operating_point(error):
                raise
            print("ctle_ac: no operating point by Newton at codes 0 0; seed from a power-up from zero",
                  flush=True)
            started = True
            cpu = kit.children_cpu() - before
    if started:
        point, more = powered_up_guess(run_dir, header, circuits)
        cpu += more
    else:
        point = rawfile.read(run_dir / "guess.raw")
    nodeset = run_dir / "nodeset.spice"
    nodeset.write_text(nodeset_text(point))

    check = run_dir / "ctle_seed_check.sp"
    check.write_text(guess_deck_text(header, circuits, nodeset))
    try:
        log, more = kit.run_ngspice(check, run_dir)
        cpu += more
        seeded = not any(words in log.lower() for words in STEPPING)
    except RuntimeError:
        # At slow every method fails from the seed since the CTLEs have their mute
        # steering, while stepping from zero still converges.
        seeded = False
    if started and not seeded:
        raise ResponseError("no operating point at codes 0 0, not even by Newton from the node "
                            "voltages at the end of a power-up")
    if not seeded:
        # the file goes too, so that the model bench's single-pair decks do not take it
        nodeset.unlink()
        nodeset = None

    deck = run_dir / "ctle_ac.sp"
    deck.write_text(deck_text(header, circuits, nodeset))
    _, more = kit.run_ngspice(deck, run_dir)
    return cpu + more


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
    """First frequency above the peak where the gain falls drop_db under the peak.

    A peaked CTLE never falls 3 dB under its DC gain near the band, so the drop is taken
    from the peak. A sweep that ends before the drop raises.
    """
    freq = np.asarray(freq, float)
    magnitude = 20 * np.log10(np.abs(np.asarray(gain)))
    if freq.shape != magnitude.shape or freq.size < 3 or not np.all(np.isfinite(magnitude)):
        raise ResponseError("need a finite response on its frequency grid")
    peak = int(np.argmax(magnitude))
    limit = magnitude[peak] - drop_db
    below = np.nonzero(magnitude[peak:] < limit)[0]
    if below.size == 0:
        raise ResponseError(f"no {drop_db:g} dB drop from the peak at {freq[peak] / 1e9:.2f} GHz "
                            f"up to {freq[-1] / 1e9:.1f} GHz")
    k = peak + below[0]
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = magnitude[k - 1], magnitude[k]
    return float(10 ** (x0 + (limit - y0) * (x1 - x0) / (y1 - y0)))


def read_noise(path):
    """Frequency and output noise density (V/sqrt(Hz)) from one wrdata file."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ResponseError(f"{path}: missing")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ResponseError(f"{path}: unreadable data") from error
    if names[1:] != ["density"] or data.shape[1] != 2 or data.shape[0] < 2:
        raise ResponseError(f"{path}: expected frequency and density, got {names} {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0):
        raise ResponseError(f"{path}: non-finite or negative values")
    return data[:, 0], data[:, 1]


def collect_noise(run_dir, codes=CODES):
    """Noise density at the summer input, [ctle1_code, ctle2_code, freq]."""
    freq = density = None
    for first in range(codes):
        for second in range(codes):
            f, d = read_noise(pathlib.Path(run_dir) / f"noise_{first}{second}")
            if freq is None:
                freq = f
                density = np.zeros((codes, codes, f.size))
            elif f.shape != freq.shape or not np.allclose(f, freq, rtol=1e-9):
                raise ResponseError(f"code pair {first}{second}: noise grid differs")
            density[first, second] = d
    return freq, density


def rms_noise(freq, density, band=NOISE_BAND):
    """Integrated noise in volts rms from the density up to `band`."""
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if freq[-1] < band:
        raise ResponseError(f"noise sweep ends at {freq[-1]:g} Hz, under {band:g} Hz")
    inside = freq < band
    grid = np.append(freq[inside], band)
    power = np.stack([np.interp(grid, freq, row ** 2) for row in density.reshape(-1, freq.size)])
    return np.sqrt(np.trapezoid(power, grid, axis=-1)).reshape(density.shape[:-1])


def write_npz(path, freq, gain, gain1, corner, noise=None):
    """The response table; noise is (freq, density[ctle1, ctle2, freq]) when the run made it."""
    freq = np.asarray(freq, float)
    gain = np.asarray(gain, complex)
    if freq.ndim != 1 or gain.shape != (CODES, CODES, freq.size):
        raise ResponseError(f"gain shape {gain.shape} does not fit {freq.size} points")
    if np.any(np.diff(freq) <= 0):
        raise ResponseError("frequencies are not increasing")
    arrays = {"freq": freq, "gain": gain, "gain_ctle1": np.asarray(gain1, complex), "corner": corner}
    if noise is not None:
        noise_freq, density = (np.asarray(part, float) for part in noise)
        if density.shape != (CODES, CODES, noise_freq.size):
            raise ResponseError(f"noise shape {density.shape} does not fit {noise_freq.size} points")
        arrays.update(noise_freq=noise_freq, noise_density=density)
    np.savez(path, **arrays)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("CORNER", "tt"))
    parser.add_argument("--build", default=str(kit.ROOT / "build" / "frontend"))
    parser.add_argument("--power-up", action="store_true",
                        help="seed from a power-up from zero even where Newton converges")
    args = parser.parse_args(argv)

    run_dir = pathlib.Path(args.build) / f"ctle_ac_{args.corner}"
    header = kit.prepare(run_dir, kit.corner_settings(args.corner))
    for stale in [*run_dir.glob("ac_[0-9][0-9]"), *run_dir.glob("noise_[0-9][0-9]")]:
        stale.unlink()
    circuits = [kit.ROOT / "circuits" / f"{name}.sp" for name in ("rx_input", "ctle1", "ctle2", "dfe_core")]
    cpu = run(run_dir, header, circuits, args.power_up)

    freq, gain, gain1 = collect(run_dir)
    noise = collect_noise(run_dir)
    target = pathlib.Path(args.build) / f"ctle_ac_{args.corner}.npz"
    write_npz(target, freq, gain, gain1, args.corner, noise)

    print(f"corner {args.corner}: boost at 8 GHz over DC, dB (rows ctle1 code, columns ctle2 code)")
    print("      " + "".join(f"{j:7d}" for j in range(CODES)))
    for i in range(CODES):
        print(f"{i:5d} " + "".join(f"{boost_db(freq, gain[i, j]):7.2f}" for j in range(CODES)))
    dc = 20 * np.log10(np.abs(gain[:, :, 0]))
    bandwidth = np.array([[bandwidth_hz(freq, gain[i, j]) for j in range(CODES)] for i in range(CODES)])
    sigma = rms_noise(*noise) * 1e3
    print(f"DC gain {dc.min():.2f} to {dc.max():.2f} dB, bandwidth (3 dB under the peak) "
          f"{bandwidth.min() / 1e9:.1f} to {bandwidth.max() / 1e9:.1f} GHz, noise at the summer input "
          f"{sigma.min():.2f} to {sigma.max():.2f} mV rms to {NOISE_BAND / 1e9:g} GHz")
    for i, j in ((0, 0), (7, 7)):
        peak = int(np.argmax(np.abs(gain[i, j])))
        print(f"codes {i} {j}: peak {20 * np.log10(abs(gain[i, j, peak] / gain[i, j, 0])):.1f} dB over DC "
              f"at {freq[peak] / 1e9:.1f} GHz, bandwidth {bandwidth[i, j] / 1e9:.1f} GHz")
    print(f"cpu_ctle_ac_s = {cpu:.1f}")
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
