#pragma once

#include <complex>

namespace ilona {

// the loop linearised in phase: G(s) = Ip Kv Z(s) e^(-s delay) / (N s)
struct LinearLoop {
    double pump_a = 0;     // mean of source and sink
    double gain_hz_v = 0;  // oscillator gain at the operating point
    double ratio = 0;      // N
    double delay_s = 0;
    double r1 = 0, c1 = 0, c2 = 0, r3 = 0, c3 = 0;  // c3 = 0 leaves out the R3 C3 section

    // vctrl per ampere of pump current
    std::complex<double> impedance(double hz) const;
    std::complex<double> open_loop(double hz) const;
    double open_loop_phase_deg(double hz) const;

    double crossover_hz() const;
    double phase_margin_deg() const;
    double bandwidth_hz() const;  // where |G / (1 + G)| first falls below 1/sqrt(2)
};

}  // namespace ilona
