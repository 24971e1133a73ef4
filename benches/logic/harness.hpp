#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "loop.hpp"
#include "params.hpp"

namespace logic_bench {

using ilona::Clock;
using ilona::ClockEdge;
using ilona::Controls;
using ilona::Loop;
using ilona::Parameters;

enum Address {
    ctrl_register = 0,
    nint_register = 1,
    frac_low_register = 2,
    frac_high_register = 3,
    depth_register = 4,
    rate_register = 5,
    band_register = 6
};

constexpr int enable_bit = 1, spread_bit = 2, override_bit = 4, commit_bit = 8;
constexpr double reference_period = 4e-9;
constexpr int window = 64;

struct Word {
    int nint = 24;
    std::uint32_t frac = 0;

    // the modulator holds its input lsb at 1 in fractional mode
    double ratio() const;
    std::uint32_t value() const { return static_cast<std::uint32_t>(nint) << 24 | frac; }
    std::string text() const;
    static Word of(double ratio);
};

// the divided domain's copy of the registers
struct Snapshot {
    int nint = 24;
    std::uint32_t frac = 0;
    std::uint32_t step = 0;
    int rate = 4000;
    int band = 8;
    bool override = false, spread = false;

    int differences(const Snapshot& other) const;
    std::string text() const;
};

// shadow registers with the defined results of values out of range, FRAC_LO entering the word with FRAC_HI
struct Registers {
    bool enable = false, spread = false, override = false;
    int nint = 24;
    std::uint32_t frac = 0, frac_low = 0;
    int depth = 0, rate = 4000, band = 8;

    void write(int address, int value);
    Snapshot snapshot() const;
};

struct Outputs {
    bool en_bias = false, en_osc = false, en_cp = false;
    bool preset = true, preset_b = false, hold = true;
    bool lock = false, loss_of_lock = false, cal_fail = false;
    int band = 8, ratio = 24, requested = 24;
    unsigned seg = 0;
};

// ilona_ctrl's ports, with the outputs packed as {en_bias, en_osc, en_cp, preset, preset_b, hold, lock,
// loss_of_lock, cal_fail, seg, a, b, band}
struct Pins {
    bool ref_clk = false, rst_n = false, tc = false, outside = false, reg_we = false;
    int reg_addr = 0, reg_wdata = 0;
    std::uint64_t outputs = 0;

    bool same_inputs(const Pins& other) const;
};

// the Verilated bench_top
class Logic {
public:
    Logic();
    ~Logic();

    void reset(bool asserted);

    // outside is driven before a rising edge of tc, which samples it
    void clock(Clock clock, bool outside = false);
    void port(bool write, int address, int value);

    Outputs outputs() const;
    Snapshot word() const;
    Pins pins() const;

    // high for the one tc cycle after a snapshot arrives
    bool transferred() const;

    // the ratio that the word in the spread register asks of the modulator and the integer delay
    double spread_ratio() const;

    // the spread register's word in units of 2^-24, and the triangle's offset in units of 2^-36
    std::uint32_t spread_word() const;
    std::uint64_t spread_offset() const;

    // the sequencer's closed loop, and a window end that the next rising edge of tc takes
    bool closed() const;
    bool window_ending() const;

    // called after every change of the inputs
    std::function<void()> on_change;

private:
    struct Model;
    std::unique_ptr<Model> model_;
};

struct Access {
    int address, value;
};

// the loop model closed around the logic, with the register port driven after every falling reference edge
class Bench {
public:
    explicit Bench(const Parameters& parameters);

    Loop loop;
    Logic logic;
    Registers registers;
    Outputs out;

    long reference_cycles = 0, divided_cycles = 0;
    double enabled_at = ilona::never;

    // the last edge, and on a divided rise whether it ended a window and the loop was closed before it
    ClockEdge edge{Clock::reference_fall, 0};
    bool window_ended = false, closed_before = false;

    // holds the oscillator's enable low in the loop, as a ring that stops would
    bool silence = false;

    // every divided cycle's N, and the range of the next one before its clamp
    std::function<void(int)> on_divided;

    // a commit as the register port takes it, with the shadow registers it commits, and a snapshot as the
    // divided domain takes it
    std::function<void(const Snapshot&)> on_commit, on_transfer;
    int low_ratio = 99, high_ratio = 0;

    // over every bench of the run: tc edges with N before its clamp outside 16 to 29, and reference edges where
    // hold differs from preset or preset_b is not its inverse
    static long outside_ratios, preset_mismatches;

    ClockEdge step();
    void write(int address, int value);
    void pause(int cycles);
    bool port_idle() const { return accesses_.empty() && !driving_; }

    bool run_until(const std::function<bool()>& done, double seconds);

    // steps and calls seen after every edge, until it returns true or the time is up
    bool watch_until(const std::function<bool()>& seen, double seconds);
    void run_for(double seconds);
    void run_cycles(long cycles);

    // reset, then the commit after delay idle cycles of the register port
    void start(const Word& word, int control = 0, int depth = 0, int rate = 4000, int band = 8, int delay = 0);
    void commit(const Word& word, int control = 0, int depth = 0, int rate = 4000, int band = 8);

    // mean ratio of the oscillator over whole reference cycles, and whether lock held over them
    struct Measure {
        double ratio;
        bool held;
    };
    Measure measure(long cycles);

private:
    Controls controls() const;

    std::deque<Access> accesses_;
    bool driving_ = false;
    Access driven_{-1, 0};
};

// every change of the controller's inputs with its outputs after it, written for the gate-level replay as a line
// of the span's start and stop, then one line a change: time, ref_clk, rst_n, tc, outside, reg_we, reg_addr,
// reg_wdata (hex) and outputs (hex), times in fs
class Stimulus {
public:
    void record(double time, const Pins& pins);
    void write(const std::string& path, double start, double stop) const;
    std::size_t size() const { return changes_.size(); }

private:
    struct Change {
        long long time;
        Pins pins;
    };
    std::vector<Change> changes_;
};

// loop parameters with every band scaled, for rings that can't reach a word
Parameters scaled_ring(const Parameters& parameters, double factor);

// every band's tuning scaled about vpre, so that it reaches a share above its frequency there
Parameters narrowed_ring(const Parameters& parameters, double reach);

// every table of the nominal pump scaled, with leakage and shared charge kept
Parameters scaled_pump(const Parameters& parameters, double factor);

// band frequency at the pump's upper and lower limits of vctrl
double band_top_hz(const Parameters& parameters, int band);
double band_bottom_hz(const Parameters& parameters, int band);

// longest run of consecutive divided cycles that the phase window passed
long longest_clean_run(const std::vector<bool>& outside);

// largest change between consecutive words of the spread register, in units of 2^-24
std::uint32_t largest_step(const std::vector<std::uint32_t>& words);

// indices of the words where the spread register comes back to the whole word from below, one a triangle period
std::vector<long> top_crossings(const std::vector<std::uint32_t>& words, std::uint32_t whole);

// words of the spread register that no commit holds, such as the high bits of one word with the low bits of another
long foreign_words(const std::vector<std::uint32_t>& words, const std::vector<std::uint32_t>& committed);

}  // namespace logic_bench
