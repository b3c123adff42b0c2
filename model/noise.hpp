// Noise of the loop: seeded white Gaussian streams and the ring's flicker process.
#pragma once

#include <array>
#include <cstdint>
#include <random>

namespace lanephase::model {

// One independent stream per source, so that switching one source leaves the others' draws.
enum class Source : std::uint64_t { ring_white = 1, ring_flicker, refbuf, phbuf, detector };

std::uint64_t stream_seed(std::uint64_t seed, Source source);

class Gaussian {
public:
    Gaussian(std::uint64_t seed, Source source, double sigma);
    double draw() { return sigma_ == 0 ? 0.0 : sigma_ * unit_(engine_); }
    double sigma() const { return sigma_; }

private:
    std::mt19937_64 engine_;
    std::normal_distribution<double> unit_{0.0, 1.0};
    double sigma_;
};

// y(t) = dT/T with one-sided S_y(f) = h/f: a sum of Ornstein-Uhlenbeck (first-order) processes,
// one corner a decade from 10 kHz to 100 MHz. A corner f_k gives S_k(f) = (2 s^2 / (pi f_k)) /
// (1 + (f/f_k)^2) with variance s^2; 1/f holds h ln(10) of variance in each decade, so every
// corner gets s^2 = h ln 10 and the sum stays within 0.51 dB of h/f from 100 kHz to 40 MHz.
class Flicker {
public:
    static constexpr std::array<double, 5> corners_hz = {1e4, 1e5, 1e6, 1e7, 1e8};

    Flicker(std::uint64_t seed, double h);
    // y at t (ps); t never goes back
    double at(double t_ps);
    // the process's own one-sided spectrum at f
    double spectrum(double f_hz) const;

private:
    std::mt19937_64 engine_;
    std::normal_distribution<double> unit_{0.0, 1.0};
    double sigma_;  // of each corner's process
    std::array<double, corners_hz.size()> x_{};
    double t_ps_ = 0;
};

}  // namespace lanephase::model
