// Eye figures of the model harness: the lower phase's inner eye and its margin at 1e-12
#pragma once

#include <algorithm>
#include <cmath>

namespace rxm {

// 1e-12 on a Gaussian, each side of the eye
constexpr double kQ1e12 = 7.03;

struct Margin {
    double sigma_v, margin_v;
};

// smallest one less largest zero, the lower of the two phases
inline double lower_eye(double one_min0, double zero_max0, double one_min1, double zero_max1) {
    return std::min(one_min0 - zero_max0, one_min1 - zero_max1);
}

// Noise and jitter are at the summer input, so sigma takes the summer's gain on the way
// to the eye at its output. The jitter becomes voltage through the rms pulse slope.
inline Margin margin_at_1e12(double inner_v, double noise_rms, double jitter_rms, double slope_rms,
                             double gain) {
    double jitter_v = jitter_rms * slope_rms;
    Margin result;
    result.sigma_v = std::sqrt(noise_rms * noise_rms + jitter_v * jitter_v);
    result.margin_v = inner_v - 2 * kQ1e12 * gain * result.sigma_v;
    return result;
}

}  // namespace rxm
