"""Data-filtered sign-sign LMS for the three DFE taps and the error threshold.

A sample takes part only when its decision d(k) has the threshold's sign. Each taking
part gives the products sign(e) * d(k-i) for the taps and sign(e) for dLev, where
e = y(k) - dLev. After N such samples every code moves one LSB towards the majority of
its N products, and stays put on a tie. Every array holds one value per lane, so a
whole set of CTLE code pairs adapts at once.
"""
import numpy as np

TAPS = 3
FULL_SCALE = 63


class SignSignLms:
    def __init__(self, lanes, lsb_mv, dlev_lsb_mv, majority=16, taps=0, dlev=0):
        self.lsb = np.asarray(lsb_mv, dtype=float)
        if self.lsb.shape != (TAPS,) or np.any(self.lsb <= 0) or dlev_lsb_mv <= 0:
            raise ValueError("need three positive tap LSBs and a positive dLev LSB")
        if majority < 1:
            raise ValueError("majority needs at least one product")
        self.dlev_lsb = float(dlev_lsb_mv)
        self.majority = int(majority)
        self.taps = np.zeros((lanes, TAPS), dtype=int) + np.asarray(taps, dtype=int)
        self.dlev = np.zeros(lanes, dtype=int) + np.asarray(dlev, dtype=int)
        self._clip()
        self.history = np.ones((lanes, TAPS))
        self.tap_sum = np.zeros((lanes, TAPS), dtype=int)
        self.dlev_sum = np.zeros(lanes, dtype=int)
        self.count = np.zeros(lanes, dtype=int)

    def _clip(self):
        np.clip(self.taps, -FULL_SCALE, FULL_SCALE, out=self.taps)
        np.clip(self.dlev, -FULL_SCALE, FULL_SCALE, out=self.dlev)

    def feedback_mv(self):
        """What the taps take off the summer output for the decisions held."""
        return np.sum(self.taps * self.lsb * self.history, axis=1)

    def step(self, raw_mv):
        """One UI: raw_mv is the summer input before the taps; returns (summer output, decision)."""
        summer = raw_mv - self.feedback_mv()
        decision = np.where(summer >= 0, 1.0, -1.0)
        threshold = self.dlev * self.dlev_lsb
        side = np.where(self.dlev >= 0, 1.0, -1.0)
        error = np.where(summer - threshold >= 0, 1, -1)
        taking_part = decision == side
        self.dlev_sum += np.where(taking_part, error, 0)
        self.tap_sum += np.where(taking_part[:, None], error[:, None] * self.history, 0).astype(int)
        self.count += taking_part
        full = self.count >= self.majority
        if np.any(full):
            self.taps[full] += np.sign(self.tap_sum[full])
            self.dlev[full] += np.sign(self.dlev_sum[full])
            self.tap_sum[full] = 0
            self.dlev_sum[full] = 0
            self.count[full] = 0
            self._clip()
        self.history = np.concatenate([decision[:, None], self.history[:, :-1]], axis=1)
        return summer, decision


def adapt(raw_mv, lsb_mv, dlev_lsb_mv, majority=16, taps=0, dlev=0, settle_fraction=0.75):
    """Run the loop over raw_mv [lanes, bits]; returns the adapter, summer outputs and decisions.

    Codes are also averaged over the bits after settle_fraction of the run, because the
    one-LSB loop dithers about its resting point.
    """
    raw_mv = np.asarray(raw_mv, dtype=float)
    if raw_mv.ndim != 2 or raw_mv.shape[1] < 4 * majority:
        raise ValueError("need [lanes, bits] with enough bits for several updates")
    lanes, bits = raw_mv.shape
    loop = SignSignLms(lanes, lsb_mv, dlev_lsb_mv, majority, taps, dlev)
    summer = np.empty_like(raw_mv)
    decision = np.empty_like(raw_mv)
    settle = int(bits * settle_fraction)
    tap_total = np.zeros((lanes, TAPS))
    dlev_total = np.zeros(lanes)
    for k in range(bits):
        summer[:, k], decision[:, k] = loop.step(raw_mv[:, k])
        if k >= settle:
            tap_total += loop.taps
            dlev_total += loop.dlev
    loop.mean_taps = tap_total / (bits - settle)
    loop.mean_dlev = dlev_total / (bits - settle)
    return loop, summer, decision


def inner_eye(summer, sent, start):
    """Vertical opening about the slicer's zero threshold, from sample `start` on.

    It is twice the smaller of the lowest summer output among sent ones and the
    magnitude of the highest among sent zeros, so it is negative as soon as one decision
    is wrong. The sent data are used, not the decisions, because sorting by decision
    would always report an open eye.
    """
    summer = np.atleast_2d(summer)[:, start:]
    sent = np.broadcast_to(np.asarray(sent)[start:], summer.shape)
    if summer.shape[1] == 0 or not np.any(sent > 0) or not np.any(sent < 0):
        raise ValueError("need both ones and zeros to measure the eye")
    ones = np.where(sent > 0, summer, np.inf).min(axis=1)
    zeros = np.where(sent < 0, summer, -np.inf).max(axis=1)
    return 2 * np.minimum(ones, -zeros)


def prbs7_errors(decisions):
    """Self-synchronising PRBS7 check on decisions [lanes, bits]: d(k) against d(k-6) XOR d(k-7)."""
    bits = np.atleast_2d(decisions) > 0
    if bits.shape[1] < 8:
        raise ValueError("need at least 8 decisions to check PRBS7")
    return np.sum(bits[:, 7:] != (bits[:, 1:-6] ^ bits[:, :-7]), axis=1)
