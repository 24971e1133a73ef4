#pragma once

#include <string>
#include <vector>

#include "linear.hpp"
#include "noise.hpp"
#include "params.hpp"

namespace ilona {

constexpr double window_low_v = 0.25, window_high_v = 0.45;
constexpr double output_low_hz = 4.975e9, output_high_hz = 6.4e9;

// highest bin of the spectrum of an output phase record in cycles, relative to the carrier
struct Line {
    double dbc = -1e300, offset_hz = 0;
};
Line worst_line(const std::vector<double>& cycles, double rate, double reference_hz, int guard);

// rms time error of an output phase record in cycles, from low to high
double integrated_jitter_s(const std::vector<double>& cycles, double rate, double carrier_hz, double low, double high);
double integrated_jitter_s(const Spectrum& measured, double carrier_hz, double low, double high);

// phase density in log-spaced bands from low to high, each the mean of its bins, so that the bands integrate
// exactly as integrate() does
struct NoiseBand {
    double offset_hz, width_hz, density;  // density in cycles^2/Hz, one-sided
};
std::vector<NoiseBand> noise_bands(const Spectrum& measured, double low, double high, int per_decade);

// power of the output around a carrier from its phase record in cycles, each bin relative to the whole signal
struct CarrierSpectrum {
    double resolution = 0;
    std::vector<double> offset_hz, dbc;
};
CarrierSpectrum carrier_spectrum(const std::vector<double>& cycles, double rate, double carrier_hz);

// the highest bin in each of count equal parts of low to high
CarrierSpectrum peak_hold(const CarrierSpectrum& measured, double low, double high, int count);

// mean ratios of windows against a down-spread triangle of known depth and period, its phase fitted
struct Profile {
    double error_pct, depth_ppm;
};
Profile triangle_profile(const std::vector<double>& starts, const std::vector<double>& ratios, double window_s,
                         double period_s, double nominal, double depth);

// the detector's mean error over count comparisons that end where lock rose, against the same mean over count
// comparisons from the first settled one
struct LockPhase {
    double before = 0, settled = 0;
    double distance() const { return before - settled; }
};
LockPhase lock_phase(const std::vector<double>& errors, std::size_t lock, std::size_t settled, std::size_t count);

// the phase farthest from its settled value, the first of equals
std::size_t worst_lock_phase(const std::vector<LockPhase>& phases);

// linear loop at one operating point, and its least margin over the window, the bands in use and the seeds
LinearLoop linear_loop(const Parameters& p, const PumpSeed& seed, int band, double vctrl);
std::vector<int> bands_in_use(const Parameters& p);

// control voltage on the band's grid at which it gives hz, the one nearest mid-window where it gives hz twice
double control_for(const Table& band, double hz);
int nearest_band(const Parameters& p, double hz);

struct Margin {
    double degrees = 1e300, vctrl = 0;
    int band = -1;
    std::string seed;
};
Margin least_margin(const Parameters& p, const std::vector<const PumpSeed*>& seeds);

}  // namespace ilona
