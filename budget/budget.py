#!/usr/bin/env python3
"""Link budget on the project's channel model: loss, pulse responses, cursors and residual for
every CTLE code pair, then the background sign-sign LMS that picks the codes for the lane."""
import argparse
import csv
import json
import pathlib

import numpy as np
import skrf

import ctle_ac
import make_channel
import sslms
import transmitter

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "budget"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

STEP = 1e-12
POINTS = 32768
UI = transmitter.UI
START = 100e-12
CODES = 8
PRE_CURSORS = 3
POST_CURSORS = 96
SAMPLE_SEARCH = 16e-12
RESIDUAL_LIMIT = 0.20

# LSBs at the summer input: dLev spans 350 mV in 63 steps of 16 uA, the taps share its
# mV per uA (16, 8 and 5 uA steps) until the DFE core's own gain is measured
MV_PER_UA = 350.0 / (63 * 16.0)
TAP_LSB_MV = MV_PER_UA * np.array([16.0, 8.0, 5.0])
DLEV_LSB_MV = MV_PER_UA * 16.0

# Summer input level where the summer's output falls 10% under its linear extrapolation:
# 221.9 mV at fast, 252.0 at tt and 282.3 at slow (schematic, make summer-range). The
# smallest of the three stands in for make budget; the lane and model benches pass the
# level that they measured at their own corner.
SUMMER_LINEAR_MV = 221.9
# 1e-12 on a Gaussian, each side of the eye
Q_BER = 7.03

MAJORITY = 16
SEARCH_BITS = 24000
CONVERGE_BITS = 40000
SEED = 0x7F

# stand-in CTLE while no transistor response is there: one low and one high zero, each
# with its pole at zero x boost, and two bandwidth poles
STANDIN = {"zero1": 0.8e9, "zero2": 3.0e9, "boost1_db": 6.0, "boost2_db": 9.0,
           "poles": (18e9, 25e9), "hf_gain": 2.0}


def ctle_path(corner):
    return ROOT / "build" / "frontend" / f"ctle_ac_{corner}.npz"


def load_noise(path):
    """Integrated noise at the summer input, volts rms [ctle1, ctle2], or None if the file has none."""
    data = np.load(path)
    if "noise_density" not in data.files:
        return None
    return checked_noise(ctle_ac.rms_noise(data["noise_freq"], data["noise_density"]), path)


def checked_noise(sigma, source):
    """The noise table as floats; raises unless it is positive and finite for every code pair."""
    try:
        sigma = np.asarray(sigma, dtype=float)
    except (TypeError, ValueError) as problem:
        raise ValueError(f"{source}: noise is not a table of numbers") from problem
    if sigma.shape != (CODES, CODES) or np.any(~np.isfinite(sigma)) or np.any(sigma <= 0):
        raise ValueError(f"{source}: noise must be positive and finite for every code pair")
    return sigma


def checked_level(level_mv):
    """The summer's 10% compression level in mV; raises unless it is a positive finite number."""
    try:
        level = float(level_mv)
    except (TypeError, ValueError) as problem:
        raise ValueError(f"summer compression level {level_mv!r} is not a number") from problem
    if not np.isfinite(level) or level <= 0:
        raise ValueError(f"summer compression level {level} mV must be positive and finite")
    return level


def load_ctle(path):
    """freq and gain[ctle1, ctle2, freq] from the front end's AC file; raises on anything odd."""
    path = pathlib.Path(path)
    try:
        data = np.load(path)
        freq = np.asarray(data["freq"], dtype=float)
        gain = np.asarray(data["gain"])
    except Exception as problem:
        raise ValueError(f"{path} is not a readable CTLE AC file: {problem}") from problem
    if freq.ndim != 1 or len(freq) < 10 or np.any(~np.isfinite(freq)) or np.any(freq <= 0) \
            or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: freq must be positive and rising")
    if gain.shape != (CODES, CODES, len(freq)) or not np.iscomplexobj(gain):
        raise ValueError(f"{path}: gain must be complex [8, 8, {len(freq)}], got {gain.shape} {gain.dtype}")
    if np.any(~np.isfinite(gain)) or np.any(np.abs(gain) == 0):
        raise ValueError(f"{path}: gain holds zeros or non-finite values")
    if freq[0] > 100e6 or freq[-1] < 16e9:
        raise ValueError(f"{path}: freq must cover 100 MHz to 16 GHz")
    return freq, gain


def standin_ctle(freq):
    """Two-zero CTLE, gain[ctle1, ctle2, freq]; boost rises evenly with each code."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    code = np.arange(CODES)
    gain = np.empty((CODES, CODES, len(s)), dtype=complex)
    bandwidth = np.prod([1 / (1 + s / (2 * np.pi * pole)) for pole in STANDIN["poles"]], axis=0)
    stages = []
    for zero, boost_db in ((STANDIN["zero1"], STANDIN["boost1_db"]), (STANDIN["zero2"], STANDIN["boost2_db"])):
        boost = 10 ** (boost_db * code / (CODES - 1) / 20)
        wz = 2 * np.pi * zero
        stages.append((1 + s[None, :] / wz) / (1 + s[None, :] / (wz * boost[:, None])) / boost[:, None])
    for first in code:
        for second in code:
            gain[first, second] = STANDIN["hf_gain"] * stages[0][first] * stages[1][second] * bandwidth
    return gain


def ctle_on_grid(freq, gain, bins):
    """Gain on the FFT bins: log magnitude and unwrapped phase interpolated in frequency.

    Below the file's first point the magnitude holds and the phase falls linearly to
    zero at DC. Above its last point the phase follows its last group delay and the
    magnitude is tapered out over half an octave, where the pulse has no energy left.
    """
    magnitude = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain), axis=-1)
    inside = np.clip(bins, freq[0], freq[-1])
    mag = np.stack([[np.interp(inside, freq, m) for m in row] for row in magnitude])
    ph = np.stack([[np.interp(inside, freq, p) for p in row] for row in phase])
    low = bins < freq[0]
    ph[..., low] = phase[..., :1] * bins[low] / freq[0]
    high = bins > freq[-1]
    slope = (phase[..., -1] - phase[..., -2]) / (freq[-1] - freq[-2])
    ph[..., high] = phase[..., -1:] + slope[..., None] * (bins[high] - freq[-1])
    taper = np.ones_like(bins)
    edge = (bins - freq[-1]) / (0.5 * freq[-1])
    taper[high] = np.where(edge[high] < 1, 0.5 * (1 + np.cos(np.pi * edge[high])), 0)
    return np.exp(mag + 1j * ph) * taper


def channel_network(freq, ladder):
    """The channel with its pads as a scikit-rf two-port (50 ohm ports, one side)."""
    abcd = make_channel.with_pads(ladder.abcd(freq), freq)
    frequency = skrf.Frequency.from_f(freq, unit="hz")
    return skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, z0=make_channel.Z0),
                        z0=make_channel.Z0, name="channel with pads")


def fft_grid():
    bins = np.fft.rfftfreq(POINTS, STEP)
    return bins, np.arange(POINTS) * STEP


def emf_spectrum(time):
    """Differential EMF of a single +1 bit, as the bench transmitter makes it."""
    emf = 2 * transmitter.emf_waveform(transmitter.pulse_levels(), START, time)
    return np.fft.rfft(emf)


def receiver_transfer(ladder, bins):
    """Receiver pad voltage over transmitter EMF (S21 / 2), DC included."""
    network = channel_network(np.maximum(bins, bins[1] * 1e-3), ladder)
    return network.s[:, 1, 0] / 2


def pulses(ladder, ctle_gain, bins, time):
    """Pulse at the receiver pads [time] and at the summer input [ctle1, ctle2, time], volts."""
    spectrum = emf_spectrum(time) * receiver_transfer(ladder, bins)
    at_pads = np.fft.irfft(spectrum, POINTS)
    after_ctle = np.fft.irfft(spectrum[None, None, :] * ctle_gain, POINTS, axis=-1)
    return at_pads, after_ctle


def cursors_at(pulse, index, step=STEP, ui=UI):
    """h(-PRE_CURSORS) .. h(POST_CURSORS) sampled every UI around sample `index`."""
    spacing = ui / step
    positions = index + spacing * np.arange(-PRE_CURSORS, POST_CURSORS + 1)
    if positions[0] < 0 or positions[-1] > len(pulse) - 1:
        raise ValueError("the cursor span runs off the pulse window")
    return np.interp(positions, np.arange(len(pulse)), pulse)


def residual(cursors):
    """Pre-cursors plus everything beyond h3, as magnitudes."""
    cursors = np.asarray(cursors)
    return np.sum(np.abs(cursors[:PRE_CURSORS])) + np.sum(np.abs(cursors[PRE_CURSORS + 4:]))


def sampling_instant(pulse, step=STEP, ui=UI):
    """Sample index and its offset from the peak.

    Rule: within +-16 ps of the peak, take the instant that leaves the widest eye behind an
    ideal three-tap DFE, h0 less the residual; the earliest such instant wins a tie.
    """
    peak = int(np.argmax(pulse))
    span = int(round(SAMPLE_SEARCH / step))
    best, best_eye = None, -np.inf
    for index in range(peak - span, peak + span + 1):
        cursors = cursors_at(pulse, index, step, ui)
        eye = cursors[PRE_CURSORS] - residual(cursors)
        if eye > best_eye:
            best, best_eye = index, eye
    return best, best - peak


def largest_level(pulse, step=STEP, ui=UI, period=127):
    """Largest |level| of a periodic PRBS7 waveform at the summer input, and the any-data bound.

    The pulse is sampled every UI at each 1 ps phase. Folding the cursors modulo the
    pattern's period gives the steady-state waveform of the repeating pattern exactly;
    the sum of the cursor magnitudes bounds any data.
    """
    pulse = np.asarray(pulse, float)
    spacing = ui / step
    count = int((len(pulse) - 1) // spacing)
    if count < period:
        raise ValueError("the pulse window is shorter than one pattern period")
    data = transmitter.bit_levels(transmitter.prbs7(period))
    data_spectrum = np.fft.fft(data)
    worst = bound = 0.0
    for phase in range(int(np.ceil(spacing))):
        positions = phase + spacing * np.arange(count)
        positions = positions[positions <= len(pulse) - 1]
        cursors = np.interp(positions, np.arange(len(pulse)), pulse)
        folded = np.zeros(period)
        np.add.at(folded, np.arange(len(cursors)) % period, cursors)
        wave = np.fft.ifft(data_spectrum * np.fft.fft(folded)).real
        worst = max(worst, float(np.max(np.abs(wave))))
        bound = max(bound, float(np.sum(np.abs(cursors))))
    return worst, bound


def best_pair(score):
    """(ctle1, ctle2) with the highest score; the lowest codes win a tie."""
    score = np.asarray(score, dtype=float)
    if score.shape != (CODES, CODES) or np.any(~np.isfinite(score)):
        raise ValueError("need a finite [8, 8] score table")
    flat = int(np.argmax(score.reshape(-1)))
    return divmod(flat, CODES)


def choose_pair(score, rules):
    """Best-scoring pair among those that meet every rule, else the best of all.

    rules maps a rule's name to an [8, 8] table of booleans. Returns (ctle1, ctle2, met,
    broken), where met says whether any pair met every rule and broken names the rules
    that the chosen pair breaks.
    """
    score = np.asarray(score, dtype=float)
    tables = {}
    for name, table in rules.items():
        table = np.asarray(table)
        if table.shape != (CODES, CODES) or table.dtype != bool:
            raise ValueError(f"rule {name}: need an [8, 8] table of booleans")
        tables[name] = table
    if not tables:
        raise ValueError("no rules to choose by")
    usable = np.logical_and.reduce(list(tables.values()))
    met = bool(np.any(usable))
    if met:
        first, second = best_pair(np.where(usable, score, np.min(score) - 1.0))
    else:
        first, second = best_pair(score)
    broken = [name for name, table in tables.items() if not table[first, second]]
    return first, second, met, broken


def raw_stream(cursors_mv, data):
    """Summer input with no taps for the data stream, one row per lane: sum of h(j) d(k-j)."""
    lanes = cursors_mv.shape[0]
    bits = len(data)
    out = np.empty((lanes, bits))
    padded = np.concatenate([np.full(POST_CURSORS, data[0]), data, np.full(PRE_CURSORS, data[-1])])
    for lane in range(lanes):
        full = np.convolve(padded, cursors_mv[lane], mode="valid")
        out[lane] = full[:bits]
    return out


def prbs_data(bits):
    return transmitter.bit_levels(transmitter.prbs7(bits, SEED))


def loss_plot(ladder, path, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    freq = np.linspace(10e6, 20e9, 400)
    with_pads = make_channel.insertion_loss_db(ladder, freq)
    bare = make_channel.insertion_loss_db(ladder, freq, pads=False)
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(freq / 1e9, -with_pads, label="with 200 fF and 150 fF pads")
    axes.plot(freq / 1e9, -bare, "--", label="line alone")
    axes.plot([8], [-ladder.target_db], "o", color="black")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 differential (dB)")
    axes.set_title(f"channel model, {run_name}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def run(corner, out_dir, plot=None, ctle_file=None, summer_linear_mv=None, noise_v=None,
        channel="specification"):
    """The budget at one corner; writes its files into out_dir and returns the codes.

    summer_linear_mv and noise_v ([ctle1, ctle2], volts rms) are the measured figures of
    a bench run. Without them the documented default level and the noise in the CTLE file,
    if any, are used, and the output says so. channel names a variant of the channel
    generator.
    """
    if summer_linear_mv is None:
        summer_linear_mv = SUMMER_LINEAR_MV
        linear_name = "default, fast corner of make summer-range"
    else:
        summer_linear_mv = checked_level(summer_linear_mv)
        linear_name = "measured by the calling bench at this corner"
    if noise_v is not None:
        noise_v = checked_noise(noise_v, "noise passed to the budget")
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ladder = make_channel.build(channel)
    bins, time = fft_grid()

    # CTLE response
    source = pathlib.Path(ctle_file) if ctle_file is not None else ctle_path(corner)
    if ctle_file is not None and not source.exists():
        raise FileNotFoundError(f"{source}: no CTLE response")
    sigma_mv = np.zeros((CODES, CODES))
    noise_name = "none (no transistor noise run)"
    if source.exists():
        freq, gain = load_ctle(source)
        ctle_gain = ctle_on_grid(freq, gain, bins)
        ctle_name = str(source.relative_to(ROOT)) if source.is_relative_to(ROOT) else str(source)
        sigma = load_noise(source) if noise_v is None else None
        if sigma is not None:
            sigma_mv = sigma * 1e3
            noise_name = f"{ctle_name}, to {ctle_ac.NOISE_BAND / 1e9:g} GHz"
    else:
        ctle_gain = standin_ctle(bins)
        ctle_name = "two-zero stand-in (no transistor AC file)"
    if noise_v is not None:
        sigma_mv = noise_v * 1e3
        noise_name = f"measured by the calling bench, to {ctle_ac.NOISE_BAND / 1e9:g} GHz"
    print(f"CTLE response: {ctle_name}; noise: {noise_name}")
    print(f"summer 10% compression level: {summer_linear_mv:.1f} mV ({linear_name})")

    # channel loss
    loss_freq = np.array([1e9, 4e9, 8e9, 16e9])
    loss = make_channel.insertion_loss_db(ladder, loss_freq)
    for f, value in zip(loss_freq, loss):
        print(f"channel loss {f / 1e9:4.0f} GHz {value:6.2f} dB")

    # pulses and cursors
    at_pads, after_ctle = pulses(ladder, ctle_gain, bins, time)
    pads_index, _ = sampling_instant(at_pads)
    pads_cursors = cursors_at(at_pads, pads_index)
    cursor_table = np.empty((CODES, CODES, PRE_CURSORS + POST_CURSORS + 1))
    offsets = np.empty((CODES, CODES), dtype=int)
    peaks = np.empty((CODES, CODES), dtype=int)
    level_mv = np.empty((CODES, CODES))
    bound_mv = np.empty((CODES, CODES))
    for first in range(CODES):
        for second in range(CODES):
            pulse = after_ctle[first, second]
            index, offset = sampling_instant(pulse)
            cursor_table[first, second] = cursors_at(pulse, index)
            offsets[first, second] = offset
            peaks[first, second] = int(np.argmax(pulse))
            worst, bound = largest_level(pulse)
            level_mv[first, second] = worst * 1e3
            bound_mv[first, second] = bound * 1e3
    cursor_mv = cursor_table * 1e3

    # background search: adapt every pair from zero, keep the widest inner eye
    data = prbs_data(SEARCH_BITS)
    lanes = cursor_mv.reshape(CODES * CODES, -1)
    loop, summer, decision = sslms.adapt(raw_stream(lanes, data), TAP_LSB_MV, DLEV_LSB_MV, MAJORITY)
    settle = int(0.75 * SEARCH_BITS)
    eye = sslms.inner_eye(summer, data, settle).reshape(CODES, CODES)
    errors = np.sum(decision[:, settle:] != data[settle:], axis=1).reshape(CODES, CODES)
    # Rank by the eye less the noise at 1e-12, as a fraction of twice the adapted dLev (the
    # main cursor), so that CTLE gain alone does not win and boost that only adds noise
    # loses. Only pairs that meet every rule compete; where none does, the best score is
    # taken and the codes file says which rules it breaks.
    main_cursor = np.maximum(loop.mean_dlev, 1.0).reshape(CODES, CODES) * DLEV_LSB_MV
    opening = (eye - 2 * Q_BER * sigma_mv) / (2 * main_cursor)
    linear = level_mv <= summer_linear_mv
    h0_table = cursor_mv[..., PRE_CURSORS]
    within = np.array([[residual(cursor_mv[a, b]) for b in range(CODES)] for a in range(CODES)]) \
        <= RESIDUAL_LIMIT * h0_table
    rules = {"error-free": errors == 0,
             "dLev inside its range": loop.mean_dlev.reshape(CODES, CODES) < sslms.FULL_SCALE - 0.5,
             "residual within its limit": within,
             "summer input inside its linear range": linear}
    first, second, rules_met, broken = choose_pair(opening, rules)
    meeting = int(np.count_nonzero(np.logical_and.reduce(list(rules.values()))))
    chosen = cursor_mv[first, second]

    # convergence of the chosen pair from zero and from full scale
    data_long = prbs_data(CONVERGE_BITS)
    raw = raw_stream(np.stack([chosen, chosen]), data_long)
    full = sslms.FULL_SCALE
    first_try, _, first_decisions = sslms.adapt(raw, TAP_LSB_MV, DLEV_LSB_MV, MAJORITY,
                                                taps=np.array([[0, 0, 0], [full, full, full]]),
                                                dlev=np.array([0, full]))
    settle_long = int(0.75 * CONVERGE_BITS)
    false_lock = sslms.prbs7_errors(first_decisions[:, settle_long:]) > 0

    # A run whose decisions fail the PRBS check after settling has locked on wrong
    # decisions; training zeroes the taps, keeps dLev and adapts once more.
    restart_taps = np.where(false_lock[:, None], 0, np.rint(first_try.mean_taps).astype(int))
    converged, summer_long, decisions_long = sslms.adapt(
        raw, TAP_LSB_MV, DLEV_LSB_MV, MAJORITY, taps=restart_taps,
        dlev=np.rint(first_try.mean_dlev).astype(int))
    # Codes that still make errors break a rule of their own, so that the lane stops on
    # them and the model bench can still train past the specification's channel.
    if np.any(sslms.prbs7_errors(decisions_long[:, settle_long:]) > 0):
        rules_met = False
        broken = broken + ["error-free after the restart"]
    taps_codes = np.rint(converged.mean_taps).astype(int)
    dlev_codes = np.rint(converged.mean_dlev).astype(int)
    spread = int(max(np.max(np.abs(taps_codes[0] - taps_codes[1])), abs(dlev_codes[0] - dlev_codes[1])))
    final_eye = sslms.inner_eye(summer_long, data_long, settle_long)

    # residual table
    with open(out_dir / f"residual_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ctle1", "ctle2", "sample_ps", "h0_mv", "hm1_mv", "h1_mv", "h2_mv", "h3_mv",
                         "residual_mv", "residual_of_h0", "lms_inner_eye_mv", "lms_opening", "lms_bit_errors",
                         "noise_mv_rms", "prbs7_level_mv", "level_bound_mv"])
        for a in range(CODES):
            for b in range(CODES):
                c = cursor_mv[a, b]
                h0 = c[PRE_CURSORS]
                res = residual(c)
                writer.writerow([a, b, int(offsets[a, b]), f"{h0:.2f}", f"{c[PRE_CURSORS - 1]:.2f}",
                                 f"{c[PRE_CURSORS + 1]:.2f}", f"{c[PRE_CURSORS + 2]:.2f}",
                                 f"{c[PRE_CURSORS + 3]:.2f}", f"{res:.2f}", f"{res / h0:.4f}",
                                 f"{eye[a, b]:.2f}", f"{opening[a, b]:.4f}", int(errors[a, b]),
                                 f"{sigma_mv[a, b]:.3f}", f"{level_mv[a, b]:.1f}", f"{bound_mv[a, b]:.1f}"])

    h0 = chosen[PRE_CURSORS]
    taps_mv = taps_codes[0] * TAP_LSB_MV
    codes = {
        "corner": corner,
        "ctle_source": ctle_name,
        "channel": ("channel/channel.sp, the project's model of the channel" if channel == "specification"
                    else f"{channel}, a variant of the channel generator, not the specification's channel"),
        "ctle1": int(first),
        "ctle2": int(second),
        "h0_mv": round(float(h0), 2),
        "h1": round(float(taps_mv[0] / h0), 4),
        "h2": round(float(taps_mv[1] / h0), 4),
        "h3": round(float(taps_mv[2] / h0), 4),
        "h1_mv": round(float(taps_mv[0]), 2),
        "h2_mv": round(float(taps_mv[1]), 2),
        "h3_mv": round(float(taps_mv[2]), 2),
        "dlev_mv": round(float(dlev_codes[0] * DLEV_LSB_MV), 2),
        "tap1": int(taps_codes[0][0]),
        "tap2": int(taps_codes[0][1]),
        "tap3": int(taps_codes[0][2]),
        "dlev": int(dlev_codes[0]),
        "dlev_of_full_scale": round(abs(int(dlev_codes[0])) / sslms.FULL_SCALE, 3),
        "dlev_saturated": bool(abs(int(dlev_codes[0])) >= sslms.FULL_SCALE),
        "trim0": 0,
        "trim1": 0,
        "trime": 0,
        "sample_ps": int(offsets[first, second]),
        "peak_delay_ps": round(float(peaks[first, second] * STEP * 1e12 - START * 1e12 - UI * 1e12 / 2), 1),
        "channel_delay_ps": round(ladder.delay * 1e12, 1),
        "cursor_h1_mv": round(float(chosen[PRE_CURSORS + 1]), 2),
        "cursor_h2_mv": round(float(chosen[PRE_CURSORS + 2]), 2),
        "cursor_h3_mv": round(float(chosen[PRE_CURSORS + 3]), 2),
        "pre_cursor_mv": round(float(chosen[PRE_CURSORS - 1]), 2),
        "residual": round(float(residual(chosen) / h0), 4),
        "residual_mv": round(float(residual(chosen)), 2),
        "residual_ok": bool(residual(chosen) / h0 <= RESIDUAL_LIMIT),
        "inner_eye_mv": round(float(final_eye[0]), 2),
        "noise_mv_rms": round(float(sigma_mv[first, second]), 3),
        "noise_source": noise_name,
        "largest_level_mv": round(float(level_mv[first, second]), 1),
        "level_bound_mv": round(float(bound_mv[first, second]), 1),
        "summer_linear_mv": round(float(summer_linear_mv), 1),
        "summer_linear_source": linear_name,
        "level_of_linear": round(float(level_mv[first, second] / summer_linear_mv), 3),
        "linear_pairs": int(np.count_nonzero(linear)),
        "rules_met": rules_met,
        "pairs_meeting_rules": meeting,
        "rules_broken": broken,
        "start_spread_lsb": spread,
        "from_full_scale": {"tap1": int(taps_codes[1][0]), "tap2": int(taps_codes[1][1]),
                            "tap3": int(taps_codes[1][2]), "dlev": int(dlev_codes[1]),
                            "inner_eye_mv": round(float(final_eye[1]), 2)},
        "false_lock": {"from_zero": bool(false_lock[0]), "from_full_scale": bool(false_lock[1]),
                       "full_scale_taps_before_restart": np.rint(first_try.mean_taps[1]).astype(int).tolist()},
        "lsb_mv": {"tap1": round(float(TAP_LSB_MV[0]), 4), "tap2": round(float(TAP_LSB_MV[1]), 4),
                   "tap3": round(float(TAP_LSB_MV[2]), 4), "dlev": round(DLEV_LSB_MV, 4)},
        "pads": {"h0_mv": round(float(pads_cursors[PRE_CURSORS] * 1e3), 2),
                 "peak_mv": round(float(at_pads.max() * 1e3), 2)},
        "lms": {"prbs": "PRBS7", "seed": SEED, "majority": MAJORITY, "search_bits": SEARCH_BITS,
                "converge_bits": CONVERGE_BITS},
    }
    (out_dir / f"codes_{corner}.json").write_text(json.dumps(codes, indent=2) + "\n")
    np.savez(out_dir / f"pulses_{corner}.npz", time=time, at_pads=at_pads,
             chosen=after_ctle[first, second], cursors_mv=cursor_mv, offsets=offsets)
    if plot is not None:
        loss_plot(ladder, pathlib.Path(plot), f"make budget CORNER={corner}")

    print(f"pulse at the pads: peak {at_pads.max() * 1e3:.1f} mV, h0 {pads_cursors[PRE_CURSORS] * 1e3:.1f} mV")
    print(f"chosen CTLE codes {first} {second}: h0 {h0:.1f} mV, sample {offsets[first, second]} ps from peak")
    if np.any(false_lock):
        print(f"false lock before restart: from zero {bool(false_lock[0])}, from full scale "
              f"{bool(false_lock[1])} at taps {np.rint(first_try.mean_taps[1]).astype(int).tolist()}")
    print(f"taps {taps_codes[0].tolist()} dLev {dlev_codes[0]} from zero, "
          f"{taps_codes[1].tolist()} dLev {dlev_codes[1]} from full scale, spread {spread} LSB")
    if abs(dlev_codes[0]) >= sslms.FULL_SCALE:
        print(f"dLev is at full scale: h0 {h0:.1f} mV is beyond its {sslms.FULL_SCALE * DLEV_LSB_MV:.0f} mV range")
    print(f"largest PRBS7 level at the summer input {level_mv[first, second]:.1f} mV "
          f"(any data {bound_mv[first, second]:.1f} mV) against {summer_linear_mv:.1f} mV at 10% compression; "
          f"{np.count_nonzero(linear)} of 64 pairs inside; noise {sigma_mv[first, second]:.2f} mV rms")
    print(f"residual {residual(chosen):.1f} mV, {residual(chosen) / h0:.1%} of h0 "
          f"(limit {RESIDUAL_LIMIT:.0%}), inner eye {final_eye[0]:.1f} mV")
    if rules_met:
        print(f"rules met: {meeting} of 64 CTLE pairs meet every rule, codes {first} {second} chosen among them")
    else:
        print(f"RULES NOT MET: no CTLE pair meets every rule; codes {first} {second} have the best score "
              f"and break: {', '.join(broken)}")
    return codes


def main():
    parser = argparse.ArgumentParser(description="channel and equaliser budget")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(BUILD))
    parser.add_argument("--plot", default=None, help="write the channel-loss PNG here")
    args = parser.parse_args()
    run(args.corner, args.out, args.plot)


if __name__ == "__main__":
    main()
