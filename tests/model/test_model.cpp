#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include <sys/wait.h>

#include <Eigen/Dense>
#include <unsupported/Eigen/MatrixFunctions>
#include <nlohmann/json.hpp>

#include "blocks.hpp"
#include "linear.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "noise.hpp"
#include "params.hpp"

using namespace ilona;

namespace {

int passed = 0, failed = 0;
std::string current;

void check(bool condition, const std::string& what) {
    if (condition)
        return;
    ++failed;
    std::printf("FAIL %s: %s\n", current.c_str(), what.c_str());
}

void close(double value, double expected, double tolerance, const std::string& what) {
    bool inside = std::abs(value - expected) <= tolerance;
    if (!inside) {
        std::ostringstream text;
        text << what << " is " << value << ", expected " << expected << " within " << tolerance;
        check(false, text.str());
    }
}

// every call must throw
void check_each_fails(const std::vector<std::pair<std::string, std::function<void()>>>& cases) {
    for (const auto& [name, call] : cases) {
        bool threw = false;
        try {
            call();
        } catch (const std::exception&) {
            threw = true;
        }
        check(threw, name + " fails");
    }
}

void run(const std::string& name, const std::function<void()>& test) {
    current = name;
    int before = failed;
    try {
        test();
    } catch (const std::exception& error) {
        check(false, std::string("threw ") + error.what());
    }
    if (failed == before) {
        ++passed;
        std::printf("ok   %s\n", name.c_str());
    }
}

std::string case_path, program_folder;

// the model's own program beside this one, with its output and exit code
struct ModelRun {
    std::string output;
    int code = -1;

    double figure(const std::string& name) const {
        std::istringstream lines(output);
        std::string line;
        while (std::getline(lines, line))
            if (line.rfind(name + " = ", 0) == 0)
                return std::stod(line.substr(name.size() + 3));
        throw std::runtime_error("the model printed no " + name);
    }
};

ModelRun run_model(const std::string& arguments) {
    std::string program = program_folder + "ilona_model";
    if (!std::ifstream(program))
        throw std::runtime_error(program + " is missing; make model builds it");
    FILE* pipe = popen((program + " " + arguments + " 2>&1").c_str(), "r");
    if (!pipe)
        throw std::runtime_error("can't run " + program);
    ModelRun result;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe))
        result.output += buffer;
    int status = pclose(pipe);
    result.code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

std::string case_text() {
    std::ifstream file(case_path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

bool refused(const std::function<void(nlohmann::json&)>& garble) {
    nlohmann::json root = nlohmann::json::parse(case_text());
    garble(root);
    try {
        parse_parameters(root.dump());
    } catch (const ParameterError&) {
        return true;
    }
    return false;
}

Controls closed(int ratio, int band) {
    Controls controls;
    controls.en_bias = controls.en_osc = controls.en_cp = true;
    controls.band = band;
    controls.a = ratio / 4;
    controls.b = ratio % 4;
    return controls;
}

// vctrl at which band runs at hz, by bisection over the table
double control_for(const Parameters& p, int band, double hz) {
    double low = 0, high = p.vdd;
    for (int i = 0; i < 80; ++i) {
        double middle = (low + high) / 2;
        (p.oscillator.bands[band](middle) < hz ? low : high) = middle;
    }
    return (low + high) / 2;
}

}  // namespace

int main(int argc, char** argv) {
    case_path = argc > 1 ? argv[1] : "tests/cases/model_synthetic.json";
    std::string self = argv[0];
    program_folder = self.find('/') == std::string::npos ? "./" : self.substr(0, self.rfind('/') + 1);
    Parameters p = load_parameters(case_path);

    // parameter file

    run("parameters: the synthetic case loads", [&] {
        check(p.generator.find("by hand") != std::string::npos, "generator names the file as hand-written");
        close(p.filter.c1_f, 30e-12, 1e-18, "C1");
        close(p.oscillator.bands[8](0.35), 5.9e9, 1e6, "band 8 at 0.35 V");
        check(p.pump.worst.seed == 7, "worst seed number");
        check(p.window_given, "window given");
        close(p.window.up_s, 0.05e-9, 1e-18, "window.up_s");
        close(p.window.down_s, 0.10e-9, 1e-18, "window.down_s");
    });

    run("parameters: a missing key fails", [&] {
        check(refused([](auto& root) { root["filter"].erase("c2_f"); }), "filter.c2_f removed");
        check(refused([](auto& root) { root.erase("reference_hz"); }), "reference_hz removed");
        check(refused([](auto& root) { root["pump"]["worst_seed"].erase("down_a"); }), "worst_seed.down_a removed");
        check(refused([](auto& root) { root["noise"].erase("converter_dbc_hz"); }), "converter noise removed");
    });

    run("parameters: a garbled table fails", [&] {
        check(refused([](auto& root) { root["pump"]["up_a"].erase(3); }), "pump table shorter than its grid");
        check(refused([](auto& root) { root["oscillator"]["bands_hz"].erase(15); }), "15 band rows");
        check(refused([](auto& root) { root["oscillator"]["bands_hz"][4][2] = "fast"; }), "a word in a band row");
        check(refused([](auto& root) { std::swap(root["oscillator"]["vctrl_v"][3], root["oscillator"]["vctrl_v"][4]); }),
              "falling grid");
        check(refused([](auto& root) { root["filter"]["r1_ohm"] = -5500; }), "negative resistor");
        check(refused([](auto& root) { root["noise"]["pump_a2_hz"][0] = 0; }), "zero pump noise in log-log");
        check(refused([](auto& root) { root["window"].erase("down_s"); }), "window without down_s");
        check(refused([](auto& root) { root["window"]["up_s"] = "early"; }), "a word for up_s");
        check(refused([](auto& root) { root["window"]["up_s"] = 50; }), "up_s given in ps");
        check(refused([](auto& root) { root["window"]["down_s"] = -0.6e-9; }), "down_s beyond half a nanosecond");
        bool threw = false;
        try {
            parse_parameters("{\"generator\": \"x\", \"corner\": ");
        } catch (const ParameterError&) {
            threw = true;
        }
        check(threw, "truncated JSON");
        threw = false;
        try {
            load_parameters("no/such/file.json");
        } catch (const ParameterError&) {
            threw = true;
        }
        check(threw, "missing file");
    });

    // the parts of the file that only some tasks need
    auto partial_text = [&](const std::function<void(nlohmann::json&)>& change) {
        nlohmann::json root = nlohmann::json::parse(case_text());
        for (const char* key : {"worst_seed", "low_seed", "high_seed", "enable_t_s", "enable_share"})
            root["pump"].erase(key);
        root["oscillator"].erase("start_s");
        root.erase("noise");
        root.erase("window");
        root["oscillator"]["bands"] = {8};
        root["oscillator"]["bands_hz"] = {root["oscillator"]["bands_hz"][8]};
        change(root);
        return root.dump();
    };
    auto partial_refused = [&](const std::function<void(nlohmann::json&)>& change) {
        try {
            parse_parameters(partial_text(change));
        } catch (const ParameterError&) {
            return true;
        }
        return false;
    };

    run("parameters: a file of one band without seeds, start-up or noise loads", [&] {
        Parameters partial = parse_parameters(partial_text([](auto&) {}));
        check(partial.bands_given() == std::vector<int>{8}, "band 8 alone");
        check(!partial.has_band(7) && !partial.has_band(9), "its neighbours absent");
        close(partial.oscillator.bands[8](0.35), p.oscillator.bands[8](0.35), 1e-3, "band 8 at 0.35 V");
        check(!partial.pump.seeds && !partial.start_up && !partial.noise_given && !partial.window_given,
              "seeds, start-up, noise and window absent");
        check(p.pump.seeds && p.start_up && p.noise_given && p.bands_given().size() == 16, "the whole case has them all");
        Parameters named = parse_parameters(partial_text([](auto& root) {
            root["oscillator"]["bands"] = {3, 8};
            root["oscillator"]["bands_hz"] = {root["oscillator"]["bands_hz"][0], root["oscillator"]["bands_hz"][0]};
        }));
        check(named.bands_given() == std::vector<int>{3, 8}, "rows go to the bands that the list names");
    });

    run("parameters: a part given in half or a wrong band list fails", [&] {
        check(partial_refused([&](auto& root) { root["pump"]["worst_seed"] = nlohmann::json::parse(case_text())["pump"]["worst_seed"]; }),
              "worst seed without low and high");
        check(partial_refused([](auto& root) { root["oscillator"]["start_s"] = 2e-10; }), "start time without the enable table");
        check(partial_refused([](auto& root) { root["oscillator"]["bands"] = {8, 9}; }), "two names for one row");
        check(partial_refused([](auto& root) { root["oscillator"]["bands"] = {16}; }), "band 16");
        check(partial_refused([](auto& root) { root["oscillator"]["bands"] = {8.5}; }), "band 8.5");
        check(partial_refused([](auto& root) { root["oscillator"]["bands"] = nlohmann::json::array(); }), "no band");
        check(partial_refused([](auto& root) { root["oscillator"].erase("bands"); }), "one row without its name");
        check(partial_refused([](auto& root) {
                  root["oscillator"]["bands"] = {9, 8};
                  root["oscillator"]["bands_hz"].push_back(root["oscillator"]["bands_hz"][0]);
              }),
              "falling band list");
        check(partial_refused([](auto& root) { root["noise"] = {{"offset_hz", {1e4, 1e8}}}; }), "noise without its tables");
    });

    // filter

    run("filter: exact step against a one-pole case", [&] {
        // R1 and R3 near zero merge the three nodes, so the preset sees one capacitor of C1 + C2 + C3
        // through two preset resistors in parallel
        Filter::Values values{1e-3, 10e-12, 2e-12, 1e-3, 1e-12, 3000};
        Filter filter(values);
        filter.preset = true;
        filter.vpre = 0.35;
        double tau = 3000.0 / 2 * 13e-12, current = 20e-6, final = 0.35 + current * 1500;
        for (double h : {1e-12, 5e-9, 19.5e-9, 80e-9}) {
            filter.x.setConstant(0.1);
            filter.advance(h, current);
            double expected = final + (0.1 - final) * std::exp(-h / tau);
            close(filter.vctrl(), expected, 1e-6 * std::abs(final - 0.1), "vctrl after " + std::to_string(h * 1e9) + " ns in one step");
        }
        filter.x.setConstant(0.1);
        for (int i = 0; i < 1000; ++i)
            filter.advance(19.5e-12, current);
        close(filter.vctrl(), final + (0.1 - final) * std::exp(-19.5e-9 / tau), 1e-6 * std::abs(final - 0.1),
              "vctrl after 1000 steps");
        // a factor of two in the time constant moves the result by far more than the tolerance
        check(std::abs(final + (0.1 - final) * std::exp(-19.5e-9 / (2 * tau)) - filter.vctrl()) > 1e-3,
              "the check can see a doubled time constant");
    });

    run("filter: modes match Eigen's matrix exponential", [&] {
        Filter filter({p.filter.r1_ohm, p.filter.c1_f, p.filter.c2_f, p.filter.r3_ohm, p.filter.c3_f, p.filter.preset_ohm});
        for (bool preset : {false, true}) {
            filter.preset = preset;
            filter.vpre = 0.35;
            Eigen::Matrix3d inverse = filter.capacitance().inverse();
            Eigen::Matrix<double, 5, 5> augmented = Eigen::Matrix<double, 5, 5>::Zero();
            augmented.block<3, 3>(0, 0) = -inverse * filter.conductance(preset);
            augmented.block<3, 1>(0, 3) = inverse * filter.pump_input();
            augmented.block<3, 1>(0, 4) = inverse * filter.preset_input(preset);
            for (double h : {3e-12, 400e-12, 4e-9, 200e-9}) {
                Eigen::Vector3d start(0.31, 0.36, 0.38);
                double current = 37e-6;
                Eigen::Matrix<double, 5, 1> state;
                state << start, current, 0.35;
                Eigen::Matrix<double, 5, 5> grown = augmented * h;
                Eigen::Matrix<double, 5, 1> expected = grown.exp() * state;
                filter.x = start;
                filter.advance(h, current);
                for (int k = 0; k < 3; ++k)
                    close(filter.x(k), expected(k), 1e-9, "node " + std::to_string(k) + " at " + std::to_string(h));
            }
        }
    });

    run("filter: a pulse leaves I times t of charge", [&] {
        Filter filter({p.filter.r1_ohm, p.filter.c1_f, p.filter.c2_f, p.filter.r3_ohm, p.filter.c3_f, p.filter.preset_ohm});
        filter.x.setConstant(0.3);
        double before = (filter.capacitance() * filter.x).sum();
        filter.advance(57e-12, 40e-6);
        filter.advance(400e-9, 0.0);
        double after = (filter.capacitance() * filter.x).sum();
        close(after - before, 40e-6 * 57e-12, 1e-21, "charge on the three capacitors");
        close(filter.vctrl() - 0.3, 40e-6 * 57e-12 / 31.2e-12, 2e-6, "vctrl settling toward Q / (C1 + C2 + C3)");
    });

    run("pump: current, leakage, enable and sharing", [&] {
        Pump pump;
        pump.seed = &p.pump.worst;
        pump.leak_a = p.pump.leak_a;
        pump.share_c = 8e-15;
        pump.enable = p.pump.enable;
        check(pump.current(true, false, 0.3, 0.0) == 0.0, "silent before enable");
        pump.enabled_at = 0;
        close(pump.current(true, false, 0.3, 30e-9), 0.0, 1e-15, "no current 30 ns after enable");
        close(pump.current(true, false, 0.3, 90e-9), 0.525 * p.pump.worst.up(0.3), 1e-12, "half way up the transient");
        close(pump.current(true, false, 0.3, 1e-6), p.pump.worst.up(0.3), 1e-12, "source settled");
        close(pump.current(false, true, 0.3, 1e-6), -p.pump.worst.down(0.3), 1e-12, "sink settled");
        close(pump.current(false, false, 0.3, 1e-6), 50e-12, 1e-18, "leakage with both off");
        close(pump.switch_on_charge(1e-6), 4e-15, 1e-21, "half the pair's shared charge at one switch-on");
    });

    run("pump: without its start-up the current is settled from the enable", [&] {
        Pump pump;
        pump.seed = &p.pump.nominal;
        pump.enabled_at = 1e-9;
        check(pump.current(true, false, 0.3, 0.5e-9) == 0.0, "silent before enable");
        close(pump.current(true, false, 0.3, 1.01e-9), p.pump.nominal.up(0.3), 1e-12, "settled 10 ps after enable");
        close(pump.switch_on_charge(1.01e-9), 0.5 * pump.share_c, 1e-21, "half the shared charge");
    });

    // detector

    run("detector: a late divided edge pumps up, an early one down", [&] {
        for (double late : {+15e-12, -15e-12}) {
            Detector detector;
            detector.reset_s = 42e-12;
            double first = 0, second = std::abs(late);
            if (late > 0) {
                detector.reference_edge(first, false);
                check(detector.up && !detector.down, "reference first raises up alone");
                detector.divided_edge(second, false);
            } else {
                detector.divided_edge(first, false);
                check(detector.down && !detector.up, "divided first raises down alone");
                detector.reference_edge(second, false);
            }
            close(detector.reset_at, second + 42e-12, 1e-18, "reset delay after both are high");
            double up = detector.reset_at - detector.up_since, down = detector.reset_at - detector.down_since;
            if (late > 0)
                close(up - down, 15e-12, 1e-18, "up longer than down by the lateness");
            else
                close(down - up, 15e-12, 1e-18, "down longer than up by the earliness");
        }
        Detector held;
        held.reset_s = 42e-12;
        held.reference_edge(0, true);
        held.divided_edge(1e-12, true);
        check(!held.up && !held.down, "hold keeps the detector in reset");
    });

    // oscillator

    run("oscillator: cycles of a ramp inside one segment", [&] {
        Oscillator oscillator;
        oscillator.bands = &p.oscillator.bands;
        oscillator.band = 8;
        double h = 3e-9, v0 = 0.36, v1 = 0.38;
        double area = (v0 + v1) / 2 * h;
        double expected = (p.oscillator.bands[8](v0) + p.oscillator.bands[8](v1)) / 2 * h;
        close(oscillator.cycles(h, v0, area, 0.0), expected, 1e-9, "cycles of a linear ramp");
        close(oscillator.cycles(h, v0, v0 * h, 1e6), p.oscillator.bands[8](v0) * h + 1e6 * h, 1e-9, "cycles with extra");
    });

    // closed loop with a held word

    run("loop: silent oscillator until enabled and started", [&] {
        Loop loop(p, p.pump.nominal);
        loop.charge_filter(0.35);
        Controls off = closed(24, 8);
        off.en_osc = false;
        double enabled = 0;
        for (;;) {
            bool on = loop.time() >= 20e-9;
            if (on && enabled == 0)
                enabled = loop.time();
            ClockEdge edge = loop.advance(on ? closed(24, 8) : off);
            check(edge.clock != Clock::divided_rise || edge.time > 20e-9, "no divided edge while disabled");
            if (edge.clock == Clock::divided_rise) {
                double expected = enabled + p.oscillator.start_s + 24 / p.oscillator.bands[8](0.35) + p.divider_delay_s;
                close(edge.time, expected, 1e-13, "first divided edge after start, 24 cycles and the delay");
                break;
            }
            if (loop.time() > 1e-6) {
                check(false, "no divided edge within 1 us");
                break;
            }
        }
    });

    run("loop: a band that the file leaves out is refused", [&] {
        Parameters partial = parse_parameters(partial_text([](auto&) {}));
        Loop loop(partial, partial.pump.nominal);
        loop.charge_filter(0.35);
        bool threw = false;
        try {
            loop.advance(closed(24, 9));
        } catch (const std::runtime_error&) {
            threw = true;
        }
        check(threw, "band 9 refused");
        Loop own(partial, partial.pump.nominal);
        own.charge_filter(0.35);
        ClockEdge edge = own.advance(closed(24, 8));
        check(edge.clock == Clock::reference_rise, "band 8 runs");
    });

    run("oscillator: control voltage of a word on the band table", [&] {
        close(control_for(p.oscillator.bands[8], 5.9e9), 0.35, 1e-9, "a grid point");
        close(control_for(p.oscillator.bands[8], 6.018e9), 0.375, 1e-6, "half way between grid points");
        // a bowl crosses the target twice, and the crossing nearer mid-window is taken in either order
        Table bowl{{0.0, 0.2, 0.35, 0.7}, {6.5e9, 5.5e9, 6.0e9, 7.0e9}};
        close(control_for(bowl, 6.0e9), 0.35, 1e-9, "rising side, nearer 0.35 V");
        Table mirrored{{0.0, 0.35, 0.5, 0.7}, {7.0e9, 6.0e9, 5.5e9, 6.5e9}};
        close(control_for(mirrored, 6.0e9), 0.35, 1e-9, "falling side, nearer 0.35 V");
        bool threw = false;
        try {
            control_for(p.oscillator.bands[8], 9e9);
        } catch (const std::runtime_error&) {
            threw = true;
        }
        check(threw, "a word beyond the band fails");
    });

    run("loop: locks with the static offset of the worst seed", [&] {
        PumpSeed worst = p.pump.worst;
        Loop loop(p, worst);
        int band = 8, ratio = 24;
        double v = control_for(p, band, ratio * p.reference_hz);
        loop.charge_filter(v + 0.01);
        std::vector<double> errors;
        loop.on_comparison = [&](const Comparison& c) { errors.push_back(c.error()); };
        while (loop.time() < 6e-6)
            loop.advance(closed(ratio, band));
        check(errors.size() > 1000, "compared every reference cycle");
        double up = worst.up(loop.vcp()), down = worst.down(loop.vcp());
        double leak = p.pump.leak_a / p.reference_hz;
        // net charge zero a cycle: the longer sink makes up the source's surplus over the reset overlap
        double expected = p.reset_s - (up * p.reset_s + leak) / down;
        double mean = 0;
        for (std::size_t i = errors.size() - 100; i < errors.size(); ++i)
            mean += errors[i] / 100;
        close(mean, expected, 0.02e-12, "static phase offset");
        check(expected < -2e-12, "the worst seed gives an offset of picoseconds");
        close(loop.vctrl(), v, 2e-4, "vctrl settled at the word's control voltage");
    });

    run("loop: shared charge moves the offset by Q / I", [&] {
        Parameters shared = p;
        shared.pump.share_c = 0.2e-15;
        Loop loop(shared, shared.pump.nominal);
        int band = 8, ratio = 24;
        double v = control_for(p, band, ratio * p.reference_hz);
        loop.charge_filter(v);
        std::vector<double> errors;
        loop.on_comparison = [&](const Comparison& c) { errors.push_back(c.error()); };
        while (loop.time() < 4e-6)
            loop.advance(closed(ratio, band));
        double up = shared.pump.nominal.up(loop.vcp()), down = shared.pump.nominal.down(loop.vcp());
        double charge = shared.pump.share_c + p.pump.leak_a / p.reference_hz;
        double expected = p.reset_s - (up * p.reset_s + charge) / down;
        double mean = 0;
        for (std::size_t i = errors.size() - 100; i < errors.size(); ++i)
            mean += errors[i] / 100;
        close(mean, expected, 0.02e-12, "static phase offset with 0.2 fC shared");
        check(expected < -4.5e-12 && expected > -5.5e-12, "0.2 fC against 40 uA is 5 ps");
    });

    // phase window

    // open loop at exactly ratio times the reference, so that every comparison has the same error, with the
    // reference then moved to lag the divided edge by lag; the count of flags over 12 settled cycles
    auto window_flags = [&](int ratio, double lag, bool hold) {
        Loop loop(p, p.pump.nominal);
        Controls open = closed(ratio, 8);
        open.en_cp = false;
        loop.charge_filter(control_for(p, 8, ratio * p.reference_hz));
        std::vector<double> errors;
        loop.on_comparison = [&](const Comparison& comparison) { errors.push_back(comparison.error()); };
        while (loop.time() < 100e-9)
            loop.advance(open);
        while (loop.advance(open).clock != Clock::reference_rise)
            ;
        loop.delay_reference(lag + errors.back());
        open.hold = hold;
        double moved = loop.time();
        int flags = 0, cycles = 0;
        while (cycles < 12) {
            ClockEdge edge = loop.advance(open);
            check(edge.clock == Clock::divided_rise || !edge.outside, "flags on divided rises alone");
            if (edge.clock == Clock::divided_rise && edge.time > moved + (hold ? 0 : 30e-9)) {
                flags += edge.outside;
                ++cycles;
            }
        }
        if (!hold)
            close(errors.back(), -lag, 1e-15, "the lag that was set");
        return flags;
    };

    run("window: the early side lies 4 cycles and up_s before the divided edge, whatever B", [&] {
        for (int ratio : {24, 25}) {
            double edge = 4 / (ratio * p.reference_hz) + p.window.up_s;
            std::string word = " at N = " + std::to_string(ratio);
            check(window_flags(ratio, -(edge - 3e-12), false) == 0, "a lead 3 ps inside the edge is clean" + word);
            check(window_flags(ratio, -(edge + 3e-12), false) == 12, "a lead 3 ps beyond the edge is outside" + word);
        }
    });

    run("window: the late side lies T1 cycles less down_s after the divided edge, T1 = 5 with B and 4 without", [&] {
        double f24 = 24 * p.reference_hz, f25 = 25 * p.reference_hz, down = p.window.down_s;
        check(window_flags(24, 4 / f24 - down - 3e-12, false) == 0, "B = 0: a lag 3 ps inside 4 cycles is clean");
        check(window_flags(24, 4 / f24 - down + 3e-12, false) == 12, "B = 0: 3 ps beyond 4 cycles is outside");
        check(window_flags(24, 5 / f24 - down - 3e-12, false) == 12, "B = 0: a lag just inside 5 cycles is outside");
        check(window_flags(25, 5 / f25 - down - 3e-12, false) == 0, "B = 1: a lag 3 ps inside 5 cycles is clean");
        check(window_flags(25, 5 / f25 - down + 3e-12, false) == 12, "B = 1: 3 ps beyond 5 cycles is outside");
        check(window_flags(25, 4 / f25 - down + 3e-12, false) == 0, "B = 1: a lag just beyond 4 cycles is clean");
    });

    // the comparison of the last settled cycle with the reference moved to lag the divided edge by lag
    auto window_comparison = [&](int ratio, double lag) {
        Loop loop(p, p.pump.nominal);
        Controls open = closed(ratio, 8);
        open.en_cp = false;
        loop.charge_filter(control_for(p, 8, ratio * p.reference_hz));
        Comparison last{0, 0};
        loop.on_comparison = [&](const Comparison& comparison) { last = comparison; };
        while (loop.time() < 100e-9)
            loop.advance(open);
        while (loop.advance(open).clock != Clock::reference_rise)
            ;
        loop.delay_reference(lag + last.error());
        double end = loop.time() + 60e-9;
        while (loop.time() < end)
            loop.advance(open);
        return last;
    };

    run("window: a comparison faces the early side when the divided edge lags and the late side when it leads", [&] {
        double f24 = 24 * p.reference_hz, f25 = 25 * p.reference_hz;
        Comparison late24 = window_comparison(24, 200e-12), late25 = window_comparison(25, 200e-12);
        Comparison early25 = window_comparison(25, -300e-12);
        close(late24.side, 4 / f24 - p.window.down_s, 1e-15, "B = 0 leading by 200 ps: the late side of T1 = 4");
        check(late24.b_zero, "N = 24 counts with B at zero");
        close(late24.window_share(), 200e-12 / (4 / f24 - p.window.down_s), 1e-6, "share of a lead");
        close(late25.side, 5 / f25 - p.window.down_s, 1e-15, "B = 1 leading by 200 ps: the late side of T1 = 5");
        check(!late25.b_zero, "N = 25 counts with B above zero");
        close(early25.side, 4 / f25 + p.window.up_s, 1e-15, "lagging by 300 ps: the early side");
        close(early25.window_share(), 300e-12 / (4 / f25 + p.window.up_s), 1e-6, "share of a lag");
    });

    run("window use: the largest share in either order, kept apart by B, with the cycles counted", [&] {
        Comparison small{0, 150e-12}, large{0, -300e-12}, zero{0, 100e-12};
        small.side = 500e-12;
        large.side = 500e-12;
        zero.side = 400e-12;
        zero.b_zero = true;
        WindowUse forward, backward;
        for (const Comparison& comparison : {small, large, zero})
            forward.add(comparison);
        for (const Comparison& comparison : {zero, large, small})
            backward.add(comparison);
        for (const WindowUse* use : {&forward, &backward}) {
            close(use->worst[0].share, 0.6, 1e-12, "B above zero: 300 of 500 ps");
            close(use->worst[0].error, -300e-12, 1e-18, "the error kept with its sign");
            close(use->worst[1].share, 0.25, 1e-12, "B at zero: 100 of 400 ps");
            check(use->worst[0].cycles == 2 && use->worst[1].cycles == 1, "cycles by B");
        }
        WindowUse merged;
        merged.add(forward);
        merged.add(backward);
        close(merged.worst[0].share, 0.6, 1e-12, "merged: the larger share");
        check(merged.worst[0].cycles == 4 && merged.worst[1].cycles == 2, "merged: cycles summed");
        bool refused = false;
        try {
            forward.add(Comparison{0, 1e-12});
        } catch (const std::exception&) {
            refused = true;
        }
        check(refused, "a comparison without its side is refused");
    });

    run("window: a settled phase and a held detector are never outside", [&] {
        for (double lag : {0.0, 0.3e-9, -0.3e-9})
            check(window_flags(24, lag, false) == 0, "lag of " + std::to_string(lag * 1e12) + " ps");
        check(window_flags(24, -1e-9, false) == 12 && window_flags(24, 1e-9, false) == 12, "1 ns either way is outside");
        check(window_flags(24, -1e-9, true) == 0 && window_flags(24, 1e-9, true) == 0, "hold gives 0 at 1 ns either way");
    });

    run("window: a cycle's flag comes on the next divided rise, and a missing reference is outside", [&] {
        for (double lag : {0.8e-9, -0.8e-9}) {
            Loop loop(p, p.pump.nominal);
            Controls open = closed(24, 8);
            open.en_cp = false;
            loop.charge_filter(control_for(p, 8, 24 * p.reference_hz));
            std::vector<Comparison> comparisons;
            loop.on_comparison = [&](const Comparison& comparison) { comparisons.push_back(comparison); };
            std::vector<ClockEdge> rises;
            auto step = [&] {
                ClockEdge edge = loop.advance(open);
                if (edge.clock == Clock::divided_rise && edge.time > 120e-9)
                    rises.push_back(edge);
                return edge.clock;
            };
            while (loop.time() < 100e-9)
                step();
            while (step() != Clock::reference_rise)
                ;
            loop.delay_reference(comparisons.back().error());
            while (loop.time() < 150e-9)
                step();
            while (step() != Clock::reference_rise)
                ;

            // one reference edge moved by lag, the later ones put back
            loop.delay_reference(lag);
            while (step() != Clock::reference_rise)
                ;
            loop.delay_reference(-lag);
            while (loop.time() < 250e-9)
                step();
            std::vector<double> outside;
            for (const Comparison& comparison : comparisons)
                if (comparison.reference > 120e-9 && std::abs(comparison.error() + lag) < 1e-15)
                    outside.push_back(comparison.divided);
            check(outside.size() == 1, "one comparison at the lag");
            check(rises.size() > 20 && std::count_if(rises.begin(), rises.end(), [](auto& rise) { return rise.outside; }) == 1,
                  "one rise flagged");
            for (std::size_t k = 0; k < rises.size(); ++k) {
                bool expected = !outside.empty() && k > 0 && rises[k - 1].time == outside.front();
                check(rises[k].outside == expected, "rise " + std::to_string(k) + " carries the flag of the cycle before it");
            }
        }

        Loop loop(p, p.pump.nominal);
        Controls open = closed(24, 8);
        open.en_cp = false;
        loop.charge_filter(control_for(p, 8, 24 * p.reference_hz));
        while (loop.time() < 100e-9)
            loop.advance(open);
        loop.delay_reference(1e-6);
        int rises = 0, flags = 0;
        while (loop.time() < 600e-9) {
            ClockEdge edge = loop.advance(open);
            if (edge.clock == Clock::divided_rise && edge.time > 120e-9) {
                ++rises;
                flags += edge.outside;
            }
        }
        check(rises > 100 && flags == rises, "every cycle outside while the reference is missing");
    });

    run("window: a locked fractional loop stays inside through the modulator's swing", [&] {
        // MASH 1-1-1 at N = 24.37, a new ratio at every divided rise as the logic gives it
        std::uint32_t frac = static_cast<std::uint32_t>(0.37 * (1u << 24)) | 1u, mask = (1u << 24) - 1;
        std::uint32_t first = 0, second = 0, third = 0;
        int carry2 = 0, carry3 = 0, carry3_before = 0;
        auto next_ratio = [&] {
            first += frac;
            int c1 = first >> 24;
            first &= mask;
            second += first;
            int c2 = second >> 24;
            second &= mask;
            third += second;
            int c3 = third >> 24;
            third &= mask;
            int out = c1 + (c2 - carry2) + (c3 - 2 * carry3 + carry3_before);
            carry2 = c2;
            carry3_before = carry3;
            carry3 = c3;
            return 24 + out;
        };
        Loop loop(p, p.pump.nominal);
        loop.charge_filter(control_for(p, 8, 24.37 * p.reference_hz));
        Controls controls = closed(24, 8);
        double swing = 0;
        bool zero = false, nonzero = false;
        int low = 99, high = 0, flags = 0, rises = 0;
        loop.on_comparison = [&](const Comparison& comparison) {
            if (comparison.reference > 3e-6)
                swing = std::max(swing, std::abs(comparison.error()));
        };
        while (loop.time() < 6e-6) {
            ClockEdge edge = loop.advance(controls);
            if (edge.clock != Clock::divided_rise)
                continue;
            int ratio = next_ratio();
            controls = closed(ratio, 8);
            if (edge.time > 3e-6) {
                flags += edge.outside;
                ++rises;
                low = std::min(low, ratio);
                high = std::max(high, ratio);
                (ratio % 4 ? nonzero : zero) = true;
            }
        }
        check(rises > 700, "700 cycles judged");
        check(flags == 0, "no cycle outside, " + std::to_string(flags) + " were");
        check(low <= 21 && high >= 27 && zero && nonzero, "the ratio swung over 21 to 27, with B zero and not");
        check(swing > 1.0 / (24 * p.reference_hz), "the phase swung by more than an oscillator cycle");
        close(loop.vctrl(), control_for(p, 8, 24.37 * p.reference_hz), 5e-3, "vctrl at the mean word");
    });

    run("window: a file without it reports every cycle clean", [&] {
        Parameters bare = parse_parameters(partial_text([](auto&) {}));
        check(!bare.window_given, "no window");
        Loop loop(bare, bare.pump.nominal);
        Controls open = closed(24, 8);
        open.en_cp = false;
        loop.charge_filter(control_for(p, 8, 24 * p.reference_hz));
        loop.delay_reference(1e-9);
        int flags = 0;
        while (loop.time() < 200e-9)
            flags += loop.advance(open).outside;
        check(flags == 0, "no flag");
    });

    // linear loop

    run("margin: textbook third-order loop against its closed form", [&] {
        LinearLoop loop;
        loop.r1 = 5.5e3;
        loop.c1 = 30e-12;
        loop.c2 = 1e-12;
        loop.c3 = 0;
        loop.ratio = 25;
        loop.gain_hz_v = 5e9;
        double zero = 1 / (loop.r1 * loop.c1), pole = (loop.c1 + loop.c2) / (loop.r1 * loop.c1 * loop.c2);
        double best = std::sqrt(zero * pole), b = pole / zero;
        // pump current that puts unity gain at the geometric mean of zero and pole
        double unit = std::abs(LinearLoop{1.0, loop.gain_hz_v, loop.ratio, 0, loop.r1, loop.c1, loop.c2, 0, 0}
                                   .open_loop(best / (2 * M_PI)));
        loop.pump_a = 1 / unit;
        double expected = std::atan((b - 1) / (2 * std::sqrt(b))) * 180 / M_PI;
        close(loop.crossover_hz(), best / (2 * M_PI), best / (2 * M_PI) * 1e-6, "crossover at sqrt(wz wp)");
        close(loop.phase_margin_deg(), expected, 1e-6, "phase margin atan((b - 1) / 2 sqrt(b))");
        loop.delay_s = 2e-9;
        close(loop.phase_margin_deg(), expected - 360 * best / (2 * M_PI) * 2e-9, 1e-6, "a delay subtracts w tau");
        loop.delay_s = 0;
        loop.pump_a *= 4;
        double fast = loop.crossover_hz();
        double phase = std::atan(2 * M_PI * fast / zero) - std::atan(2 * M_PI * fast / pole);
        close(loop.phase_margin_deg(), phase * 180 / M_PI, 1e-6, "margin at a higher crossover");
        check(fast > 2.5 * best / (2 * M_PI), "four times the current moves crossover up by more than 2.5");
        check(loop.bandwidth_hz() > fast, "closed-loop bandwidth above crossover");
    });


    run("margin: the event model's closed loop matches the linear loop", [&] {
        int band = 8, ratio = 24;
        double vctrl = control_for(p, band, ratio * p.reference_hz);
        // the pump delivers its charge at the edges, so the event model shows no sampling delay beyond the
        // divider's, and the half period that the margin task adds is a margin of its own
        LinearLoop linear = linear_loop(p, p.pump.nominal, band, vctrl);
        linear.delay_s = p.divider_delay_s;
        LinearLoop halved = linear;
        halved.delay_s += 0.5 / p.reference_hz;
        double rate = 4 * p.reference_hz, duration = (1 << 15) / rate, amplitude = 2e-12;
        for (double bins : {40.0, 200.0, 480.0}) {
            double hz = bins / duration;
            Loop loop(p, p.pump.nominal);
            loop.charge_filter(vctrl);
            while (loop.time() < 4e-6)
                loop.advance(closed(ratio, band));
            loop.record_phase(duration);
            double start = loop.time(), moved = 0;
            while (loop.time() < start + duration + 20e-9) {
                ClockEdge edge = loop.advance(closed(ratio, band));
                if (edge.clock == Clock::reference_rise) {
                    double wanted = amplitude * std::sin(2 * M_PI * hz * (edge.time + 1 / p.reference_hz));
                    loop.delay_reference(wanted - moved);
                    moved = wanted;
                }
            }
            Spectrum measured = spectrum(loop.phase_record(), rate);
            std::size_t bin = static_cast<std::size_t>(std::lround(hz / measured.resolution));
            double gain = measured.amplitude[bin] / (amplitude * ratio * p.reference_hz);
            std::complex<double> open = linear.open_loop(hz);
            double expected = std::abs(open / (1.0 + open));
            close(20 * std::log10(gain / expected), 0.0, 0.2, "closed loop at " + std::to_string(hz / 1e6) + " MHz in dB");
            if (bins == 200.0) {
                std::complex<double> late = halved.open_loop(hz);
                check(std::abs(late / (1.0 + late)) / gain > std::pow(10, 0.3 / 20),
                      "half a period of delay peaks visibly more than the event model");
            }
        }
    });

    // noise

    run("noise: white and sloped densities come back from their synthesis", [&] {
        double rate = 1e9, level = 3e-20;
        std::vector<double> white = synthesise([&](double) { return level; }, rate, 1 << 16, 5);
        double power = 0;
        for (double x : white)
            power += x * x / white.size();
        close(power / (level * rate / 2), 1.0, 0.03, "white variance S rate / 2");

        auto sloped = [](double f) { return 1e-6 / (f * f); };
        std::vector<double> walk = synthesise(sloped, rate, 1 << 18, 9);
        Spectrum measured = spectrum(walk, rate);
        for (double f : {1e6, 1e7, 1e8}) {
            double sum = 0;
            int count = 0;
            for (std::size_t k = 0; k < measured.density.size(); ++k) {
                double at = k * measured.resolution;
                if (at > f / 1.2 && at < f * 1.2) {
                    sum += measured.density[k] / sloped(at);
                    ++count;
                }
            }
            close(10 * std::log10(sum / count), 0.0, 0.5, "density at " + std::to_string(f) + " Hz in dB");
        }
        std::vector<double> again = synthesise(sloped, rate, 16, 9), other = synthesise(sloped, rate, 16, 10);
        check(again[3] == synthesise(sloped, rate, 16, 9)[3], "a seed repeats");
        check(again[3] != other[3], "another seed differs");
    });

    run("noise: a tone's amplitude and the dBc table", [&] {
        double rate = 1e9;
        std::size_t size = 1 << 14;
        for (double f : {rate * 300 / size, rate * 300.5 / size}) {
            std::vector<double> tone(size);
            for (std::size_t n = 0; n < size; ++n)
                tone[n] = 2e-3 * std::cos(2 * M_PI * f * n / rate + 0.3);
            Spectrum measured = spectrum(tone, rate);
            double peak = 0;
            for (double a : measured.amplitude)
                peak = std::max(peak, a);
            close(20 * std::log10(peak / 2e-3), 0.0, 0.9, "tone amplitude in dB");
        }
        Table table{{1e4, 1e6}, {-60, -100}};
        Density density = decibel_density(table);
        close(10 * std::log10(density(1e5)), -80 + 10 * std::log10(2.0), 1e-9, "log-log midpoint, both sidebands");
        close(10 * std::log10(density(1e7)), -120 + 10 * std::log10(2.0), 1e-9, "end slope carried on");
    });


    // noise through the loop

    auto band_average = [](const Spectrum& measured, double low, double high, const std::function<double(double)>& expected) {
        double sum = 0;
        int count = 0;
        for (std::size_t k = 1; k < measured.density.size(); ++k) {
            double at = k * measured.resolution;
            if (at >= low && at <= high) {
                sum += measured.density[k] / expected(at);
                ++count;
            }
        }
        return 10 * std::log10(sum / count);
    };

    // phase spectrum of the open loop at band 8 and 0.35 V with one noise source on
    auto open_loop_spectrum = [&](const NoiseSources& sources) {
        Loop loop(p, p.pump.nominal);
        loop.charge_filter(0.35);
        Controls open = closed(24, 8);
        open.en_cp = false;
        while (loop.time() < 100e-9)
            loop.advance(open);
        double duration = (1 << 17) / loop.sample_rate();
        loop.add_noise(sources, duration + 10e-9);
        loop.record_phase(duration);
        while (loop.time() < 100e-9 + duration + 10e-9)
            loop.advance(open);
        return spectrum(loop.phase_record(), loop.sample_rate());
    };

    run("noise: the free-running oscillator follows its ring table", [&] {
        NoiseSources ring;
        ring.ring = true;
        Spectrum measured = open_loop_spectrum(ring);
        Density table = decibel_density(p.noise.ring);
        // the record is in cycles, the table in radians
        auto expected = [&](double f) { return table(f) / (4 * M_PI * M_PI); };
        close(band_average(measured, 0.5e6, 2e6, expected), 0.0, 0.7, "density near 1 MHz in dB");
        close(band_average(measured, 5e6, 20e6, expected), 0.0, 0.5, "density near 10 MHz in dB");
    });

    auto locked_noise = [&](const NoiseSources& sources, int ratio, int band, std::vector<double>* edges) {
        Loop loop(p, p.pump.nominal);
        loop.charge_filter(control_for(p, band, ratio * p.reference_hz));
        while (loop.time() < 4e-6)
            loop.advance(closed(ratio, band));
        double duration = (1 << 18) / loop.sample_rate();
        loop.add_noise(sources, duration + 1e-6);
        while (loop.time() < 4.5e-6)
            loop.advance(closed(ratio, band));
        loop.record_phase(duration);
        while (loop.time() < 4.5e-6 + duration + 10e-9) {
            ClockEdge edge = loop.advance(closed(ratio, band));
            if (edges && edge.clock == Clock::reference_rise)
                edges->push_back(edge.time);
        }
        return spectrum(loop.phase_record(), loop.sample_rate());
    };

    run("noise: the reference edges follow their table and appear N^2 times in band", [&] {
        NoiseSources reference;
        reference.reference = true;
        std::vector<double> edges;
        Spectrum measured = locked_noise(reference, 24, 8, &edges);
        std::vector<double> late;
        for (std::size_t k = 0; k < edges.size(); ++k)
            late.push_back(edges[k] - edges[0] - k / p.reference_hz);
        Spectrum input = spectrum(late, p.reference_hz);
        Density table = decibel_density(p.noise.reference);
        double radians_per_second = 2 * M_PI * p.reference_hz;
        close(band_average(input, 0.2e6, 20e6, [&](double f) { return table(f) / std::pow(radians_per_second, 2); }),
              0.0, 0.3, "edge jitter density in dB");
        // the same realisation in and out, in cycles of the output against seconds of the reference
        auto follows = [&](double f) {
            std::size_t k = static_cast<std::size_t>(std::lround(f / input.resolution));
            return 24.0 * 24.0 * p.reference_hz * p.reference_hz * input.density[k];
        };
        close(band_average(measured, 20e3, 200e3, follows), 0.0, 0.3, "output over N^2 times the input in band");
    });

    run("noise: the pump appears gated by its on-time in band", [&] {
        NoiseSources pump;
        pump.pump = true;
        Spectrum measured = locked_noise(pump, 24, 8, nullptr);
        Density table = power_density(p.noise.pump);
        double current = p.pump.nominal.up(0.35), on = p.reset_s, period = 1 / p.reference_hz;
        // in band the loop holds the mean pump current at zero, so the output phase is N / Ip of the noise charge
        auto expected = [&](double f) { return 24.0 * 24.0 * table(f) * on / period / (current * current); };
        close(band_average(measured, 30e3, 300e3, expected), 0.0, 1.0, "in-band density in dB");
    });

    run("noise: the filter's resistors reach the oscillator through its gain", [&] {
        // the case holds 4kT(R1 + R3) at 25 C, the filter's white noise below its poles
        double resistors = 4 * 1.380649e-23 * 298.15 * (p.filter.r1_ohm + p.filter.r3_ohm);
        close(10 * std::log10(p.noise.filter(1e6) / resistors), 0.0, 0.05, "case density against 4kTR in dB");

        NoiseSources filter;
        filter.filter = true;
        Spectrum measured = open_loop_spectrum(filter);
        double gain = p.oscillator.bands[8].slope(0.35, 0.01);
        auto expected = [&](double f) { return gain * gain * resistors / std::pow(2 * M_PI * f, 2); };
        close(band_average(measured, 0.5e6, 2e6, expected), 0.0, 0.7, "density near 1 MHz in dB");
        close(band_average(measured, 5e6, 20e6, expected), 0.0, 0.5, "density near 10 MHz in dB");
    });

    // measurements

    auto tone_record = [](std::size_t size, double rate, std::vector<std::pair<double, double>> tones) {
        // phase in cycles on a carrier of 1.5 cycles a sample, with tones of given radians and frequency
        std::vector<double> cycles(size);
        for (std::size_t n = 0; n < size; ++n) {
            cycles[n] = 1.5 * n;
            for (auto [radians, hz] : tones)
                cycles[n] += radians / (2 * M_PI) * std::sin(2 * M_PI * hz * n / rate);
        }
        return cycles;
    };

    run("spur: a phase tone of beta gives 20 log(beta / 2) on a bin and between bins", [&] {
        double rate = 1e9;
        std::size_t size = 1 << 16;
        double bin = rate / size;
        for (double beta : {0.01, 0.02})
            for (double at : {131.0, 131.25, 131.5, 131.75, 4000.4}) {
                std::string where = std::to_string(beta) + " rad at bin " + std::to_string(at);
                Line line = worst_line(tone_record(size, rate, {{beta, at * bin}}), rate, 250e6, 8);
                close(line.dbc, 20 * std::log10(beta / 2), 0.2, where);
                close(line.offset_hz, at * bin, 0.05 * bin, "offset of " + where);
            }
        // half a bin reads 0.83 dB low without the correction, so a reading of the highest bin alone is caught
        Spectrum raw = spectrum(tone_record(size, rate, {{0.01, 131.5 * bin}}), rate);
        double highest = *std::max_element(raw.amplitude.begin() + 8, raw.amplitude.end());
        check(20 * std::log10(M_PI * highest / 0.005) < -0.7, "the highest bin alone reads a half-bin tone 0.8 dB low");
    });

    run("spur: the larger of two tones in both orders, harmonics left out", [&] {
        double rate = 1e9;
        std::size_t size = 1 << 16;
        double bin = rate / size;
        for (int order = 0; order < 2; ++order) {
            double first = order ? 0.002 : 0.02, second = order ? 0.02 : 0.002;
            Line line = worst_line(tone_record(size, rate, {{first, 200 * bin}, {second, 3000 * bin}}), rate, 250e6, 8);
            close(line.dbc, 20 * std::log10(0.01), 0.05, "larger tone");
            close(line.offset_hz, (order ? 3000 : 200) * bin, 0.5, "larger tone's offset");
        }
        Line line = worst_line(tone_record(size, rate, {{0.5, 250e6}, {0.002, 900 * bin}}), rate, 250e6, 8);
        close(line.offset_hz, 900 * bin, 0.5, "a reference harmonic is no spur");
        bool threw = false;
        try {
            worst_line(tone_record(16, rate, {}), rate, 250e6, 8);
        } catch (const std::exception&) {
            threw = true;
        }
        check(threw, "a record too short for any bin fails");
    });

    run("spur: -40 dBc tones at 15 kHz to 2.9 MHz read within 0.2 dB on the spur task's records", [&] {
        double rate = 1e9, radians = 2 * std::pow(10.0, -40.0 / 20), bin = rate / (1 << 19);
        // 15.3 kHz lies on a bin, as a word 2^-14 from an integer puts it, and the others lie between bins
        for (double hz : {15258.7890625, 230e3, 0.6e6 + 0.25 * bin, 1.2e6, 2.9e6 + 0.5 * bin}) {
            Line line = worst_line(tone_record(1 << 19, rate, {{radians, hz}}), rate, 250e6, 5);
            close(line.dbc, -40, 0.2, "tone at " + std::to_string(hz) + " Hz");
            close(line.offset_hz, hz, 0.1 * bin, "its offset");
        }
        Line line = worst_line(tone_record(1 << 19, rate, {{radians, 15e3}, {radians / 10, 230e3}}), rate, 250e6, 5);
        close(line.offset_hz, 15e3, rate / (1 << 19), "the larger of 15 and 230 kHz");
        line = worst_line(tone_record(1 << 19, rate, {{radians / 10, 15e3}, {radians, 230e3}}), rate, 250e6, 5);
        close(line.offset_hz, 230e3, rate / (1 << 19), "the larger of 230 and 15 kHz");
        // a tone half a bin off reads up to 0.83 dB low in its bins, so a tone 0.5 dB lower on a bin must not win
        for (int order = 0; order < 2; ++order) {
            double between = 629.5 * bin, on = 1049 * bin;
            double beside = radians * std::pow(10.0, -0.5 / 20);
            auto tones = order ? std::vector<std::pair<double, double>>{{beside, on}, {radians, between}}
                               : std::vector<std::pair<double, double>>{{radians, between}, {beside, on}};
            line = worst_line(tone_record(1 << 19, rate, tones), rate, 250e6, 5);
            close(line.offset_hz, between, 0.1 * bin, "the tone between bins wins over one 0.5 dB lower on a bin");
            close(line.dbc, -40, 0.2, "and reads its level");
        }
        bool threw = false;
        try {
            worst_line(tone_record(1 << 10, rate, {{radians, 15e6}}), rate, 250e6, 0);
        } catch (const std::exception&) {
            threw = true;
        }
        check(threw, "a guard of no bins fails");
    });

    run("lock: the phase at lock is a mean over the modulator's swing, against its settled mean", [&] {
        // a second-order shaped phase of two oscillator cycles peak on a constant offset, stepped at lock
        double cycle = 1 / 5e9;
        std::uint32_t frac = 6123457, mask = (1u << 24) - 1, first = 0, second = 0, third = 0;
        std::vector<double> residue;
        for (int n = 0; n < 2000; ++n) {
            first = (first + frac) & mask;
            second = (second + first) & mask;
            third = (third + second) & mask;
            residue.push_back(third / double(1u << 24));
        }
        std::vector<double> errors;
        double before = 3e-12, after = -5e-12, swing = 0;
        for (std::size_t n = 2; n < residue.size(); ++n) {
            double shaped = (residue[n] - 2 * residue[n - 1] + residue[n - 2]) * cycle;
            swing = std::max(swing, std::abs(shaped));
            errors.push_back((n < 1000 ? before : after) + shaped);
        }
        check(swing > 0.8 * cycle, "the pattern swings by most of a cycle");
        LockPhase phase = lock_phase(errors, 998, 1400, 192);
        close(phase.before, before, 2.0 / 192 * cycle, "mean before lock");
        close(phase.settled, after, 2.0 / 192 * cycle, "settled mean");
        close(phase.distance(), 8e-12, 4.0 / 192 * cycle, "distance");

        std::vector<std::pair<std::string, std::function<void()>>> cases = {
            {"no comparison", [&] { lock_phase(errors, 998, 1400, 0); }},
            {"fewer before lock than the mean needs", [&] { lock_phase(errors, 100, 1400, 192); }},
            {"a settled mean beyond the record", [&] { lock_phase(errors, 998, 1900, 192); }},
            {"a settled mean before lock", [&] { lock_phase(errors, 998, 500, 192); }},
            {"a gap in the record", [&] {
                 std::vector<double> gapped = errors;
                 gapped[1450] = std::nan("");
                 lock_phase(gapped, 998, 1400, 192);
             }},
        };
        check_each_fails(cases);
    });

    run("lock: the worst phase at lock is the largest distance of either sign, in both orders", [&] {
        std::vector<LockPhase> phases = {{1e-12, -2e-12}, {-9e-12, -2e-12}, {4e-12, -2e-12}};
        check(worst_lock_phase(phases) == 1, "-7 ps beats +6 and +3 ps");
        std::reverse(phases.begin(), phases.end());
        check(worst_lock_phase(phases) == 1, "and in the other order");
        phases = {{5e-12, 0}, {-1e-12, 0}};
        check(worst_lock_phase(phases) == 0, "+5 ps first");
        std::reverse(phases.begin(), phases.end());
        check(worst_lock_phase(phases) == 1, "+5 ps second");
        bool threw = false;
        try {
            worst_lock_phase({});
        } catch (const std::exception&) {
            threw = true;
        }
        check(threw, "no phase fails");
    });

    run("jitter: a tone and white noise integrate to their rms", [&] {
        double rate = 1e9, carrier = 6e9;
        std::size_t size = 1 << 19;
        double bin = rate / size;
        for (double radians : {0.01, 0.02}) {
            double jitter = integrated_jitter_s(tone_record(size, rate, {{radians, 700 * bin}}), rate, carrier, 1e4, 1e8);
            close(jitter, radians / std::sqrt(2.0) / (2 * M_PI * carrier), 0.01 * jitter, "tone of " + std::to_string(radians));
        }
        double outside = integrated_jitter_s(tone_record(size, rate, {{0.01, 200e6}}), rate, carrier, 1e4, 1e8);
        check(outside < 1e-3 * 0.01 / (2 * M_PI * carrier), "a tone above the band is left out");
        double level = 1e-14;
        std::vector<double> noise = synthesise([&](double) { return level; }, rate, size, 3);
        double jitter = integrated_jitter_s(noise, rate, carrier, 1e4, 1e8);
        close(jitter, std::sqrt(level * (1e8 - 1e4)) / carrier, 0.03 * jitter, "white phase noise");
        bool threw = false;
        try {
            integrated_jitter_s(std::vector<double>(1 << 12, 0.0), rate, carrier, 1e4, 1e8);
        } catch (const std::exception&) {
            threw = true;
        }
        check(threw, "a record that can't resolve 10 kHz fails");
    });

    run("jitter: noise bands hold the density and integrate as the jitter does", [&] {
        double rate = 1e9, level = 1e-14;
        std::vector<double> noise = synthesise([&](double) { return level; }, rate, 1 << 19, 3);
        Spectrum measured = spectrum(noise, rate);
        std::vector<NoiseBand> bands = noise_bands(measured, 1e4, 1e8, 20);
        // 20 bands a decade over four decades, less the first (10 to 11.2 kHz), which holds no bin of 1.9 kHz
        check(bands.size() == 79, "79 bands");
        double power = 0, width = 0;
        for (const NoiseBand& band : bands) {
            power += band.density * band.width_hz;
            width += band.width_hz;
            check(band.offset_hz >= 1e4 && band.offset_hz <= 1e8, "band inside 10 kHz to 100 MHz");
        }
        close(power / integrate(measured, 1e4, 1e8), 1.0, 1e-12, "bands against integrate()");
        close(width, 1e8 - 1e4, 2 * measured.resolution, "widths cover the range");
        for (const NoiseBand& band : bands)
            if (band.offset_hz > 1e7)
                close(10 * std::log10(band.density / level), 0.0, 0.5, "white density at " + std::to_string(band.offset_hz));
        for (std::size_t k = 1; k < bands.size(); ++k)
            check(bands[k].offset_hz > bands[k - 1].offset_hz, "offsets rise");

        double bin = measured.resolution;
        std::vector<double> tone(1 << 19);
        for (std::size_t n = 0; n < tone.size(); ++n)
            tone[n] = 0.01 / (2 * M_PI) * std::sin(2 * M_PI * 5000 * bin * n / rate);
        power = 0;
        for (const NoiseBand& band : noise_bands(spectrum(tone, rate), 1e4, 1e8, 20))
            power += band.density * band.width_hz;
        close(power, std::pow(0.01 / (2 * M_PI), 2) / 2, 0.01 * power, "a tone's power in cycles^2");

        for (auto [low, high, per_decade] : {std::tuple{1e3, 1e8, 20}, std::tuple{1e4, 1e9, 20}, std::tuple{1e4, 1e8, 0},
                                             std::tuple{1e8, 1e4, 20}}) {
            bool threw = false;
            try {
                noise_bands(measured, low, high, per_decade);
            } catch (const std::exception&) {
                threw = true;
            }
            check(threw, "bands from " + std::to_string(low) + " to " + std::to_string(high) + " at " +
                             std::to_string(per_decade) + " a decade fail");
        }
    });

    auto carrier_record = [](std::size_t size, double rate, double carrier, double offset, double beta, double modulation) {
        // output phase in cycles at carrier plus offset, with sinusoidal phase modulation of beta radians
        std::vector<double> cycles(size);
        for (std::size_t n = 0; n < size; ++n) {
            double t = n / rate;
            cycles[n] = (carrier + offset) * t + beta / (2 * M_PI) * std::sin(2 * M_PI * modulation * t);
        }
        return cycles;
    };

    run("spectrum: a pure tone gives one line at its offset and level", [&] {
        double rate = 1e9, carrier = 5e9;
        std::size_t size = 1 << 14;
        double bin = rate / size;
        for (double bins : {37.0, -200.0}) {
            CarrierSpectrum measured = carrier_spectrum(carrier_record(size, rate, carrier, bins * bin, 0, 0), rate, carrier);
            close(measured.resolution, bin, 1e-9, "resolution");
            std::size_t peak = 0;
            for (std::size_t k = 0; k < measured.dbc.size(); ++k)
                if (measured.dbc[k] > measured.dbc[peak])
                    peak = k;
            close(measured.offset_hz[peak], bins * bin, 1e-6, "line offset");
            close(measured.dbc[peak], 0.0, 0.01, "line level in dBc");
            double beside = -1e300;
            for (std::size_t k = 0; k < measured.dbc.size(); ++k)
                if (std::abs(measured.offset_hz[k] - bins * bin) > 4.5 * bin)
                    beside = std::max(beside, measured.dbc[k]);
            check(beside < -90, "nothing beyond the window's main lobe");

            CarrierSpectrum held = peak_hold(measured, -300 * bin, 100 * bin, 50);
            check(held.offset_hz.size() == 50 && held.dbc.size() == 50, "50 parts");
            std::size_t top = std::max_element(held.dbc.begin(), held.dbc.end()) - held.dbc.begin();
            close(held.offset_hz[top], bins * bin, 1e-6, "held line offset");
            close(held.dbc[top], 0.0, 0.01, "held line level");
        }
    });

    run("spectrum: sinusoidal phase modulation gives its Bessel lines", [&] {
        double rate = 1e9, carrier = 5e9, beta = 1.5;
        std::size_t size = 1 << 14;
        double modulation = 64 * rate / size;
        CarrierSpectrum measured = carrier_spectrum(carrier_record(size, rate, carrier, 0, beta, modulation), rate, carrier);
        double inside = 0, total = 0;
        for (int line = -4; line <= 4; ++line) {
            std::size_t k = size / 2 + 64 * line;
            close(measured.offset_hz[k], line * modulation, 1e-6, "line offset");
            double expected = 20 * std::log10(std::abs(std::cyl_bessel_j(std::abs(line), beta)));
            close(measured.dbc[k], expected, 0.05, "line " + std::to_string(line) + " in dBc");
            double power = std::pow(10.0, measured.dbc[k] / 10);
            total += power;
            if (std::abs(line) * modulation <= (beta + 1) * modulation)
                inside += power;
        }
        check(inside / total > 0.98, "98 % of the power inside Carson's bandwidth");
        check(measured.dbc[size / 2 + 32] < -90, "nothing between the lines");
    });

    run("spectrum: an empty, garbled or mismatched record fails", [&] {
        double rate = 1e9, carrier = 5e9;
        std::vector<double> good = carrier_record(1 << 10, rate, carrier, 0, 0, 0);
        std::vector<double> garbled = good;
        garbled[300] = std::nan("");
        CarrierSpectrum uneven = carrier_spectrum(good, rate, carrier);
        uneven.dbc.pop_back();
        std::vector<std::pair<std::string, std::function<void()>>> cases = {
            {"an empty record", [&] { carrier_spectrum({}, rate, carrier); }},
            {"a record of 8 samples", [&] { carrier_spectrum(std::vector<double>(good.begin(), good.begin() + 8), rate, carrier); }},
            {"a record 600 MHz from its carrier", [&] { carrier_spectrum(carrier_record(1 << 10, rate, carrier, 600e6, 0, 0), rate, carrier); }},
            {"a record with a gap", [&] { carrier_spectrum(garbled, rate, carrier); }},
            {"offsets and levels of different lengths", [&] { peak_hold(uneven, -1e8, 1e8, 10); }},
            {"parts narrower than a bin", [&] { peak_hold(carrier_spectrum(good, rate, carrier), -1e6, 1e6, 10); }},
            {"a span beyond the spectrum", [&] { peak_hold(carrier_spectrum(good, rate, carrier), -6e8, 1e8, 10); }},
        };
        check_each_fails(cases);
    });

    run("spread: the triangle fit finds a known departure", [&] {
        double period = 2 * 3968 / 250e6, window = 64 / 250e6, nominal = 24.05, depth = 5000e-6;
        auto windows = [&](double scale, int bumped) {
            std::vector<double> starts, ratios;
            for (int j = 0; j * window < 2 * period; ++j) {
                double start = 3e-6 + j * window, sum = 0;
                for (int i = 0; i < 64; ++i) {
                    double phase = (start + (i + 0.5) * window / 64 - 7.3e-6) / period;
                    phase -= std::floor(phase);
                    sum += 1 - std::abs(2 * phase - 1);
                }
                starts.push_back(start);
                ratios.push_back(nominal * (1 - scale * depth * sum / 64) + (j == bumped ? 0.1 * nominal * depth : 0));
            }
            return std::make_pair(starts, ratios);
        };
        auto [starts, ratios] = windows(1.0, -1);
        Profile exact = triangle_profile(starts, ratios, window, period, nominal, depth);
        close(exact.error_pct, 0.0, 0.3, "error of the triangle itself");
        // a window of 64 cycles on a half-period of 3968 rounds each corner by up to 1.6 % of the depth
        close(exact.depth_ppm, 5000 * (1 - 0.008), 5000 * 0.008, "span of the window means");
        auto [bump_starts, bump_ratios] = windows(1.0, 77);
        close(triangle_profile(bump_starts, bump_ratios, window, period, nominal, depth).error_pct, 10, 0.5,
              "one window off by a tenth of the depth");
        auto [half_starts, half_ratios] = windows(0.5, -1);
        check(triangle_profile(half_starts, half_ratios, window, period, nominal, depth).error_pct > 40,
              "half the depth is far off");
        bool threw = false;
        try {
            triangle_profile({0, window}, {nominal, nominal}, window, period, nominal, depth);
        } catch (const std::exception&) {
            threw = true;
        }
        check(threw, "less than one period fails");
    });

    run("margin: least over seeds in both orders", [&] {
        Margin forward = least_margin(p, {&p.pump.nominal, &p.pump.low, &p.pump.high});
        Margin backward = least_margin(p, {&p.pump.high, &p.pump.low, &p.pump.nominal});
        check(forward.seed == "high" && backward.seed == "high", "the largest current leaves the least margin");
        close(forward.degrees, backward.degrees, 1e-9, "same least margin");
        Parameters swapped = p;
        std::swap(swapped.pump.low.up, swapped.pump.high.up);
        std::swap(swapped.pump.low.down, swapped.pump.high.down);
        Margin moved = least_margin(swapped, {&swapped.pump.nominal, &swapped.pump.low, &swapped.pump.high});
        check(moved.seed == "low", "the least follows the seed that holds the largest current");
        close(moved.degrees, forward.degrees, 1e-9, "and has the same value");
        double single = linear_loop(p, p.pump.high, moved.band, moved.vctrl).phase_margin_deg();
        close(single, forward.degrees, 1e-9, "the least is the margin at its own operating point");
        check(bands_in_use(p).size() >= 2, "several bands in use");
    });

    // the lock task of the model's program

    run("lock: with the pump at 0.2 the lock task locks later", [&] {
        ModelRun nominal = run_model(case_path + " --task lock");
        ModelRun weak = run_model(case_path + " --task lock --pump-scale 0.2");
        check(nominal.code == 0 && weak.code == 0, "both runs pass");
        check(weak.output.find("scaled by 0.2") != std::string::npos, "the weak run names its scale");
        double early = nominal.figure("lock_time_us"), late = weak.figure("lock_time_us");
        check(late > early + 0.05, "worst lock " + std::to_string(late) + " us at 0.2 against " + std::to_string(early) + " us");
        check(early > 5.0 && late < 10.0, "both lock within 5 to 10 us");

        // A target's own lock also depends on the phase at which the loop closes: at "low" the weak pump's first
        // cycles lose a divided edge in the detector's reset and drop the -3.97 ns it closed with, while the full
        // pump pulls that error in the long way, so that target alone locks earlier at 0.2.
        for (const char* target : {"low", "high", "top_third", "midway"}) {
            std::string name = std::string("lock_") + target + "_us";
            std::printf("     %s: %.4f us at 0.2 against %.4f us\n", target, weak.figure(name), nominal.figure(name));
        }
        check(nominal.figure("lock_phase_ps") < 10 && nominal.figure("lock_phase_ps") > 0, "phase at lock printed, below 10 ps");
    });

    run("lock: a bad pump scale, or a file without the window, is refused with the value named", [&] {
        for (const char* value : {"abc", "0", "-0.2", "nan", "0.2x"}) {
            ModelRun refused = run_model(case_path + " --task lock --pump-scale " + value);
            check(refused.code != 0, std::string("--pump-scale ") + value + " refused");
            check(refused.output.find(std::string("'") + value + "'") != std::string::npos, std::string(value) + " named");
        }
        ModelRun missing = run_model(case_path + " --task lock --pump-scale");
        check(missing.code != 0 && missing.output.find("needs a value") != std::string::npos, "a missing scale is refused");
        ModelRun other = run_model(case_path + " --task spread --pump-scale 0.2");
        check(other.code != 0 && other.output.find("lock task only") != std::string::npos, "the scale is the lock task's");

        nlohmann::json root = nlohmann::json::parse(case_text());
        root.erase("window");
        std::string bare = program_folder + "model_case_without_window.json";
        std::ofstream(bare) << root.dump();
        for (const char* task : {"lock", "spur", "jitter", "spread", "step"}) {
            ModelRun refused = run_model(bare + " --task " + task);
            check(refused.code != 0 && refused.output.find("window.up_s") != std::string::npos,
                  std::string("the task ") + task + " refuses a file without the window");
        }
        std::remove(bare.c_str());
    });

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
