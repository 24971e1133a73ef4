#include "linear.hpp"

#include <cmath>
#include <stdexcept>

namespace ilona {

namespace {

using complex = std::complex<double>;

complex node_impedance(const LinearLoop& loop, complex s) {
    complex admittance = s * loop.c2 + 1.0 / (loop.r1 + 1.0 / (s * loop.c1));
    if (loop.c3 > 0)
        admittance += 1.0 / (loop.r3 + 1.0 / (s * loop.c3));
    return 1.0 / admittance;
}

complex section(const LinearLoop& loop, complex s) {
    return loop.c3 > 0 ? 1.0 / (1.0 + s * loop.r3 * loop.c3) : complex(1.0);
}

constexpr double degrees = 180 / M_PI;

}  // namespace

complex LinearLoop::impedance(double hz) const {
    complex s(0, 2 * M_PI * hz);
    return node_impedance(*this, s) * section(*this, s);
}

complex LinearLoop::open_loop(double hz) const {
    complex s(0, 2 * M_PI * hz);
    return pump_a * gain_hz_v * impedance(hz) * std::exp(-s * delay_s) / (ratio * s);
}

// summed from its factors, each within (-90, 0] degrees, so the phase never wraps
double LinearLoop::open_loop_phase_deg(double hz) const {
    complex s(0, 2 * M_PI * hz);
    return std::arg(node_impedance(*this, s)) * degrees + std::arg(section(*this, s)) * degrees - 90 -
           2 * M_PI * hz * delay_s * degrees;
}

double LinearLoop::crossover_hz() const {
    double low = 1.0, high = 1e12;
    if (std::abs(open_loop(low)) < 1 || std::abs(open_loop(high)) > 1)
        throw std::runtime_error("the open loop does not cross unity between 1 Hz and 1 THz");
    for (int i = 0; i < 200 && high / low > 1 + 1e-12; ++i) {
        double middle = std::sqrt(low * high);
        (std::abs(open_loop(middle)) > 1 ? low : high) = middle;
    }
    return std::sqrt(low * high);
}

double LinearLoop::phase_margin_deg() const { return 180 + open_loop_phase_deg(crossover_hz()); }

double LinearLoop::bandwidth_hz() const {
    auto closed = [this](double hz) {
        complex g = open_loop(hz);
        return std::abs(g / (1.0 + g));
    };
    const double edge = 1 / std::sqrt(2.0);
    double low = crossover_hz() / 100;
    if (closed(low) < edge)
        throw std::runtime_error("the closed loop is below -3 dB a decade under crossover");
    double high = low;
    while (closed(high) >= edge) {
        low = high;
        high *= 1.02;
        if (high > 1e12)
            throw std::runtime_error("the closed loop never falls below -3 dB");
    }
    for (int i = 0; i < 100 && high / low > 1 + 1e-12; ++i) {
        double middle = std::sqrt(low * high);
        (closed(middle) >= edge ? low : high) = middle;
    }
    return std::sqrt(low * high);
}

}  // namespace ilona
