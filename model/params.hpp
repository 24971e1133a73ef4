#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace ilona {

class ParameterError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// y over a strictly rising grid, linear between points and held beyond the ends
struct Table {
    std::vector<double> x, y;

    double operator()(double at) const;
    double slope(double at, double span) const;
};

struct PumpSeed {
    std::string name;
    int seed = -1;
    Table up, down;
};

struct Parameters {
    std::string generator, corner;
    double vdd = 0, temp = 0;
    double reference_hz = 0;

    double reset_s = 0;

    struct {
        PumpSeed nominal, worst, low, high;
        bool seeds = false;  // worst, low and high given
        double leak_a = 0, share_c = 0;
        Table enable;        // empty without the start-up
    } pump;

    struct {
        double r1_ohm = 0, c1_f = 0, c2_f = 0, r3_ohm = 0, c3_f = 0;
        double vpre_v = 0, preset_ohm = 0;
    } filter;

    // a band that the file leaves out has an empty table
    struct {
        std::array<Table, 16> bands;
        double start_s = 0;
    } oscillator;
    bool start_up = false;  // pump.enable_* and oscillator.start_s given

    double divider_delay_s = 0;

    // offsets of the phase window's edges: early beyond 4 oscillator cycles and up_s, late beyond the count's first
    // prescaler cycle less down_s
    struct {
        double up_s = 0, down_s = 0;
    } window;
    bool window_given = false;

    // one-sided spectra against offset: dBc/Hz, A^2/Hz for the pump and V^2/Hz at vctrl for the filter
    struct {
        Table ring, converter, pump, reference, filter;
    } noise;
    bool noise_given = false;
    bool filter_noise_given = false;

    const PumpSeed& seed(const std::string& name) const;
    bool has_band(int band) const;
    std::vector<int> bands_given() const;
};

Parameters parse_parameters(const std::string& text);
Parameters load_parameters(const std::string& path);

}  // namespace ilona
