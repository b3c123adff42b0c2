#include "noise.hpp"

#include <cmath>

#include "table.hpp"

namespace lanephase::model {

namespace {
constexpr double pi = 3.14159265358979323846;
}

std::uint64_t stream_seed(std::uint64_t seed, Source source) {
    // splitmix64 of the pair
    std::uint64_t z = seed + 0x9E3779B97F4A7C15ULL * static_cast<std::uint64_t>(source);
    z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ULL;
    z = (z ^ (z >> 27)) * 0x94D049BB133111EBULL;
    return z ^ (z >> 31);
}

Gaussian::Gaussian(std::uint64_t seed, Source source, double sigma)
    : engine_(stream_seed(seed, source)), sigma_(sigma) {
    if (!(sigma >= 0) || !std::isfinite(sigma))
        throw lanephase::measure::Failure("noise sigma must be a finite number >= 0");
}

Flicker::Flicker(std::uint64_t seed, double h)
    : engine_(stream_seed(seed, Source::ring_flicker)), sigma_(std::sqrt(h * std::log(10.0))) {
    if (!(h >= 0) || !std::isfinite(h))
        throw lanephase::measure::Failure("flicker h must be a finite number >= 0");
    for (auto& x : x_) x = sigma_ * unit_(engine_);  // start in the stationary state
}

double Flicker::at(double t_ps) {
    if (sigma_ == 0) return 0;
    const double dt = (t_ps - t_ps_) * 1e-12;
    if (dt < 0) throw lanephase::measure::Failure("flicker asked for a time in its past");
    if (dt > 0) {
        for (std::size_t k = 0; k < x_.size(); ++k) {
            const double rho = std::exp(-2 * pi * corners_hz[k] * dt);  // exact for any step
            x_[k] = rho * x_[k] + sigma_ * std::sqrt(1 - rho * rho) * unit_(engine_);
        }
        t_ps_ = t_ps;
    }
    double y = 0;
    for (const double x : x_) y += x;
    return y;
}

double Flicker::spectrum(double f_hz) const {
    double s = 0;
    for (const double fk : corners_hz)
        s += 2 * sigma_ * sigma_ / (pi * fk) / (1 + (f_hz / fk) * (f_hz / fk));
    return s;
}

}  // namespace lanephase::model
