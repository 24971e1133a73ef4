#include "blocks.hpp"

#include <algorithm>
#include <cmath>

#include <Eigen/Eigenvalues>

namespace ilona {

bool Detector::reference_edge(double time, bool hold) {
    if (hold || up)
        return false;
    up = true;
    up_since = time;
    if (down)
        reset_at = time + reset_s;
    return true;
}

bool Detector::divided_edge(double time, bool hold) {
    if (hold || down)
        return false;
    down = true;
    down_since = time;
    if (up)
        reset_at = time + reset_s;
    return true;
}

void Detector::clear() {
    up = down = false;
    up_since = down_since = never;
    reset_at = never;
}

Filter::Filter(const Values& values) : values_(values) {
    Eigen::Matrix3d c = capacitance();
    for (int state = 0; state < 2; ++state) {
        Eigen::GeneralizedSelfAdjointEigenSolver<Eigen::Matrix3d> solver(conductance(state == 1), c);
        Modes& modes = modes_[state];
        modes.shapes = solver.eigenvectors();
        modes.rates = solver.eigenvalues();
        modes.project = modes.shapes.transpose() * c;
        modes.per_amp = modes.shapes.transpose() * pump_input();
        modes.per_volt = modes.shapes.transpose() * preset_input(state == 1);

        // the filter without preset has no path to ground, so one rate is zero and is
        // set so exactly, because its rounding residue would decay the held charge
        double largest = modes.rates.cwiseAbs().maxCoeff();
        for (int k = 0; k < 3; ++k)
            if (std::abs(modes.rates(k)) < 1e-12 * largest)
                modes.rates(k) = 0.0;
    }
}

Eigen::Matrix3d Filter::capacitance() const {
    return Eigen::Vector3d(values_.c1, values_.c2, values_.c3).asDiagonal();
}

Eigen::Matrix3d Filter::conductance(bool preset) const {
    double g1 = 1 / values_.r1, g3 = 1 / values_.r3, gp = preset ? 1 / values_.preset_ohm : 0.0;
    Eigen::Matrix3d g;
    g << g1 + gp, -g1, 0,
         -g1, g1 + g3 + gp, -g3,
         0, -g3, g3;
    return g;
}

Eigen::Vector3d Filter::preset_input(bool preset) const {
    double gp = preset ? 1 / values_.preset_ohm : 0.0;
    return Eigen::Vector3d(gp, gp, 0);
}

Filter::Step Filter::response(double h, double current) const {
    const Modes& modes = modes_[preset ? 1 : 0];
    Eigen::Vector3d z = modes.project * x;
    Eigen::Vector3d drive = modes.per_amp * current + modes.per_volt * vpre;

    // per mode: z' = -rate z + drive
    Eigen::Vector3d end, area;
    for (int k = 0; k < 3; ++k) {
        double rate = modes.rates(k), decay, charged, filled;
        double rh = rate * h;
        if (rh < 1e-6) {
            decay = 1 - rh + rh * rh / 2;
            charged = h * (1 - rh / 2 + rh * rh / 6);
            filled = h * h * (0.5 - rh / 6 + rh * rh / 24);
        } else {
            decay = std::exp(-rh);
            charged = -std::expm1(-rh) / rate;
            filled = (h - charged) / rate;
        }
        end(k) = decay * z(k) + charged * drive(k);
        area(k) = charged * z(k) + filled * drive(k);
    }
    return {modes.shapes * end, modes.shapes * area};
}

double Oscillator::segment_slope(double vctrl) const {
    const Table& table = (*bands)[band];
    if (vctrl < table.x.front() || vctrl >= table.x.back())
        return 0.0;
    auto upper = std::upper_bound(table.x.begin(), table.x.end(), vctrl);
    std::size_t high = upper - table.x.begin(), low = high - 1;
    return (table.y[high] - table.y[low]) / (table.x[high] - table.x[low]);
}

}  // namespace ilona
