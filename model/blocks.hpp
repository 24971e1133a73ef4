#pragma once

#include <limits>

#include <Eigen/Dense>

#include "params.hpp"

namespace ilona {

constexpr double never = std::numeric_limits<double>::infinity();

// tri-state detector: reference sets up, the divided clock sets down, and both clear reset_s after both are high
struct Detector {
    double reset_s = 0;
    bool up = false, down = false;
    double up_since = never, down_since = never;
    double reset_at = never;

    // each returns true when the edge switches its output on
    bool reference_edge(double time, bool hold);
    bool divided_edge(double time, bool hold);
    void clear();
};

struct Pump {
    const PumpSeed* seed = nullptr;
    double leak_a = 0, share_c = 0;
    Table enable;
    double enabled_at = never;

    bool enabled(double time) const { return time >= enabled_at; }
    double settled_share(double time) const {
        if (!enabled(time))
            return 0.0;
        return enable.x.empty() ? 1.0 : enable(time - enabled_at);
    }

    // current into vcp
    double current(bool up, bool down, double vcp, double time) const {
        if (!enabled(time))
            return 0.0;
        if (!up && !down)
            return leak_a;
        double source = up ? seed->up(vcp) : 0.0;
        double sink = down ? seed->down(vcp) : 0.0;
        return settled_share(time) * (source - sink);
    }

    // charge that the idle source shares with vcp as one switch turns on
    double switch_on_charge(double time) const { return 0.5 * share_c * settled_share(time); }
};

// C dx/dt = -G x + b i + p vpre, x = (v1, vcp, vctrl): C1 behind R1 and C2 at vcp, C3 behind R3 at vctrl.
// the preset ties the top plates of C1 and C2 to vpre, each through the preset source resistance.
class Filter {
public:
    struct Values {
        double r1, c1, c2, r3, c3, preset_ohm;
    };

    struct Step {
        Eigen::Vector3d x;     // state at the end
        Eigen::Vector3d area;  // integral of the state over the step
    };

    explicit Filter(const Values& values);

    Eigen::Vector3d x = Eigen::Vector3d::Zero();
    bool preset = false;
    double vpre = 0;

    double v1() const { return x(0); }
    double vcp() const { return x(1); }
    double vctrl() const { return x(2); }

    // exact response to a constant pump current over h seconds
    Step response(double h, double current) const;
    void advance(double h, double current) { x = response(h, current).x; }
    void inject(double charge) { x(1) += charge / values_.c2; }

    Eigen::Matrix3d capacitance() const;
    Eigen::Matrix3d conductance(bool preset) const;
    Eigen::Vector3d pump_input() const { return Eigen::Vector3d(0, 1, 0); }
    Eigen::Vector3d preset_input(bool preset) const;

private:
    struct Modes {
        Eigen::Matrix3d shapes;    // columns are C-normalised modes
        Eigen::Matrix3d project;   // shapes^T C, the inverse of shapes
        Eigen::Vector3d rates;     // decay rates, 1/s
        Eigen::Vector3d per_amp;   // modal input of 1 A at vcp
        Eigen::Vector3d per_volt;  // modal input of 1 V of vpre
    };

    Values values_;
    Modes modes_[2];
};

struct Oscillator {
    const std::array<Table, 16>* bands = nullptr;
    double start_s = 0;
    int band = 8;
    double enabled_at = never;

    bool running(double time) const { return time >= enabled_at + start_s; }
    double frequency(double vctrl) const { return (*bands)[band](vctrl); }

    // cycles over a step with vctrl starting at v0 and integrating to area, exact inside one table segment
    double cycles(double h, double v0, double area, double extra_hz) const {
        double gain = segment_slope(v0);
        return frequency(v0) * h + gain * (area - v0 * h) + extra_hz * h;
    }

    double segment_slope(double vctrl) const;
};

// the counters take N = 4A + B at the edge that ends each divided cycle, and tc rises delay_s after it
struct Divider {
    double delay_s = 0;
    int ratio = 0;

    int load(int a, int b) { return ratio = 4 * a + b; }
};

}  // namespace ilona
