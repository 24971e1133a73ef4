#include "harness.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "Vbench_top.h"
#include "verilated.h"

namespace logic_bench {

constexpr std::uint32_t frac_one = 1u << 24;

// words

double Word::ratio() const { return nint + (frac ? (frac | 1u) : 0u) / double(frac_one); }

std::string Word::text() const {
    char text[64];
    std::snprintf(text, sizeof text, "%.6f", ratio());
    return text;
}

Word Word::of(double ratio) {
    Word word;
    word.nint = static_cast<int>(std::floor(ratio));
    word.frac = static_cast<std::uint32_t>(std::llround((ratio - word.nint) * frac_one));
    if (word.frac >= frac_one) {
        ++word.nint;
        word.frac = 0;
    }
    return word;
}

int Snapshot::differences(const Snapshot& other) const {
    return (nint != other.nint) + (frac != other.frac) + (step != other.step) + (rate != other.rate) +
           (band != other.band) + (override != other.override) + (spread != other.spread);
}

std::string Snapshot::text() const {
    char text[160];
    std::snprintf(text, sizeof text, "NINT %d FRAC %u step %u rate %d band %d override %d spread %d", nint, frac, step,
                  rate, band, override, spread);
    return text;
}

void Registers::write(int address, int value) {
    value &= 0xffff;
    switch (address) {
    case ctrl_register:
        enable = value & enable_bit;
        spread = value & spread_bit;
        override = value & override_bit;
        break;
    case nint_register:
        nint = value < 19 ? 19 : value > 25 ? 25 : value;
        break;
    case frac_low_register:
        frac_low = static_cast<std::uint32_t>(value);
        break;
    case frac_high_register:
        frac = frac_low | (static_cast<std::uint32_t>(value & 0xff) << 16);
        break;
    case depth_register:
        depth = value > 5000 ? 5000 : value;
        break;
    case rate_register:
        rate = value < 3788 ? 3788 : value > 4166 ? 4166 : value;
        break;
    case band_register:
        band = value & 0xf;
        break;
    default:
        break;
    }
}

// step = word * depth * 64 / (rate * 15625) in units of 2^-36 of the ratio
Snapshot Registers::snapshot() const {
    Snapshot snapshot;
    snapshot.nint = nint;
    snapshot.frac = frac;
    std::uint64_t word = (static_cast<std::uint64_t>(nint) << 24) | frac;
    snapshot.step = static_cast<std::uint32_t>(word * depth * 64 / (static_cast<std::uint64_t>(rate) * 15625));
    snapshot.rate = rate;
    snapshot.band = band;
    snapshot.override = override;
    snapshot.spread = spread;
    return snapshot;
}

// logic

struct Logic::Model {
    VerilatedContext context;
    Vbench_top top{&context};
};

Logic::Logic() : model_(std::make_unique<Model>()) {
    Vbench_top& top = model_->top;
    top.ref_clk = 0;
    top.tc = 0;
    top.outside = 0;
    top.rst_n = 0;
    top.reg_we = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.eval();
}

Logic::~Logic() { model_->top.final(); }

void Logic::reset(bool asserted) {
    model_->top.rst_n = asserted ? 0 : 1;
    model_->top.eval();
    if (on_change)
        on_change();
}

void Logic::clock(Clock clock, bool outside) {
    Vbench_top& top = model_->top;
    if (clock == Clock::divided_rise && top.outside != outside) {
        top.outside = outside;
        top.eval();
        if (on_change)
            on_change();
    }
    switch (clock) {
    case Clock::reference_rise:
        top.ref_clk = 1;
        break;
    case Clock::reference_fall:
        top.ref_clk = 0;
        break;
    case Clock::divided_rise:
        top.tc = 1;
        break;
    case Clock::divided_fall:
        top.tc = 0;
        break;
    }
    top.eval();
    if (on_change)
        on_change();
}

void Logic::port(bool write, int address, int value) {
    Vbench_top& top = model_->top;
    top.reg_we = write;
    top.reg_addr = write ? address & 7 : 0;
    top.reg_wdata = write ? value & 0xffff : 0;
    top.eval();
    if (on_change)
        on_change();
}

Outputs Logic::outputs() const {
    const Vbench_top& top = model_->top;
    Outputs out;
    out.en_bias = top.en_bias;
    out.en_osc = top.en_osc;
    out.en_cp = top.en_cp;
    out.preset = top.preset;
    out.preset_b = top.preset_b;
    out.hold = top.hold;
    out.lock = top.lock;
    out.loss_of_lock = top.loss_of_lock;
    out.cal_fail = top.cal_fail;
    out.band = top.band;
    out.ratio = 4 * top.a + top.b;
    int requested = top.requested & 0x7f;
    out.requested = requested >= 64 ? requested - 128 : requested;
    out.seg = top.seg & 0x7fffu;
    return out;
}

Snapshot Logic::word() const {
    const Vbench_top& top = model_->top;
    Snapshot word;
    word.nint = top.word_nint;
    word.frac = top.word_frac;
    word.step = top.word_step;
    word.rate = top.word_rate;
    word.band = top.word_band;
    word.override = top.word_override;
    word.spread = top.word_spread;
    return word;
}

bool Logic::transferred() const { return model_->top.transferred; }

std::uint32_t Logic::spread_word() const { return model_->top.spread_word; }

std::uint64_t Logic::spread_offset() const { return model_->top.spread_offset; }

bool Logic::closed() const { return model_->top.closed; }

bool Logic::window_ending() const { return model_->top.window_done; }

double Logic::spread_ratio() const {
    const Vbench_top& top = model_->top;
    std::uint32_t word = top.spread_word;
    std::uint32_t fraction = word & (frac_one - 1);
    if (top.spread_fractional)
        fraction |= 1u;
    else
        fraction = 0;
    return (word >> 24) + fraction / double(frac_one);
}

bool Pins::same_inputs(const Pins& other) const {
    return ref_clk == other.ref_clk && rst_n == other.rst_n && tc == other.tc && outside == other.outside &&
           reg_we == other.reg_we && reg_addr == other.reg_addr && reg_wdata == other.reg_wdata;
}

Pins Logic::pins() const {
    const Vbench_top& top = model_->top;
    Pins pins;
    pins.ref_clk = top.ref_clk;
    pins.rst_n = top.rst_n;
    pins.tc = top.tc;
    pins.outside = top.outside;
    pins.reg_we = top.reg_we;
    pins.reg_addr = top.reg_addr;
    pins.reg_wdata = top.reg_wdata;
    std::uint64_t flags = (std::uint64_t(top.en_bias) << 8) | (std::uint64_t(top.en_osc) << 7) |
                          (std::uint64_t(top.en_cp) << 6) | (std::uint64_t(top.preset) << 5) |
                          (std::uint64_t(top.preset_b) << 4) | (std::uint64_t(top.hold) << 3) |
                          (std::uint64_t(top.lock) << 2) | (std::uint64_t(top.loss_of_lock) << 1) | top.cal_fail;
    pins.outputs = flags << 24 | std::uint64_t(top.seg & 0x7fff) << 9 | std::uint64_t(top.a & 7) << 6 |
                   std::uint64_t(top.b & 3) << 4 | (top.band & 0xf);
    return pins;
}

// stimulus

// A replay without gate delays would race the tc flops against an outside that changes at their own edge, so
// outside is placed 1 ps ahead of the edge that samples it, and no earlier than the change before it.
void Stimulus::record(double time, const Pins& pins) {
    constexpr long long outside_lead_fs = 1000;
    long long at = std::llround(time * 1e15);
    if (!changes_.empty()) {
        const Change& last = changes_.back();
        if (last.pins.same_inputs(pins))
            return;
        Pins moved = pins;
        moved.outside = last.pins.outside;
        if (moved.same_inputs(last.pins))
            at = std::max(last.time, at - outside_lead_fs);
        else if (pins.tc && !last.pins.tc && at <= last.time)
            throw std::runtime_error("a rising edge of tc in the same femtosecond as the change before it");
    }
    changes_.push_back({at, pins});
}

void Stimulus::write(const std::string& path, double start, double stop) const {
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error("can't write " + path);
    std::fprintf(file, "%lld %lld\n", std::llround(start * 1e15), std::llround(stop * 1e15));
    for (const Change& change : changes_) {
        const Pins& pins = change.pins;
        std::fprintf(file, "%lld %d %d %d %d %d %d %x %llx\n", change.time, pins.ref_clk, pins.rst_n, pins.tc,
                     pins.outside, pins.reg_we, pins.reg_addr, pins.reg_wdata,
                     static_cast<unsigned long long>(pins.outputs));
    }
    if (std::fclose(file) != 0)
        throw std::runtime_error("can't write " + path);
}

// bench

Bench::Bench(const Parameters& parameters) : loop(parameters, parameters.pump.nominal) {
    if (!parameters.window_given)
        throw std::runtime_error("the parameter file has no phase window (window.up_s, window.down_s)");
    out = logic.outputs();
}

long Bench::outside_ratios = 0, Bench::preset_mismatches = 0;

// segment i is on for i at least the band
Controls Bench::controls() const {
    Controls controls;
    controls.en_bias = out.en_bias;
    controls.en_osc = out.en_osc && !silence;
    controls.en_cp = out.en_cp;
    controls.preset = out.preset;
    controls.hold = out.hold;
    int band = 0;
    while (band < 15 && !(out.seg >> band & 1))
        ++band;
    if (out.seg != (0x7fffu & ~((1u << band) - 1)))
        throw std::runtime_error("seg " + std::to_string(out.seg) + " is not a thermometer code");
    controls.band = band;
    controls.a = out.ratio >> 2;
    controls.b = out.ratio & 3;
    return controls;
}

ClockEdge Bench::step() {
    ClockEdge edge = loop.advance(controls());
    switch (edge.clock) {
    case Clock::reference_rise:
        logic.clock(edge.clock);
        if (driving_) {
            bool was_enabled = registers.enable;
            registers.write(driven_.address, driven_.value);
            if (!was_enabled && registers.enable)
                enabled_at = edge.time;
            if (driven_.address == ctrl_register && (driven_.value & commit_bit) && on_commit)
                on_commit(registers.snapshot());
            driving_ = false;
        }
        ++reference_cycles;
        break;
    case Clock::reference_fall:
        logic.clock(edge.clock);
        driving_ = false;
        if (!accesses_.empty()) {
            Access next = accesses_.front();
            accesses_.pop_front();
            if (next.address >= 0) {
                driving_ = true;
                driven_ = next;
            }
        }
        logic.port(driving_, driven_.address, driven_.value);
        break;
    case Clock::divided_rise:
        // the word the counters loaded at the end of the last cycle, and the next one before its clamp
        ++divided_cycles;
        if (out.requested < low_ratio)
            low_ratio = out.requested;
        if (out.requested > high_ratio)
            high_ratio = out.requested;
        if (out.requested < 16 || out.requested > 29)
            ++outside_ratios;
        if (on_divided)
            on_divided(out.ratio);
        window_ended = logic.window_ending();
        closed_before = logic.closed();
        logic.clock(edge.clock, edge.outside);
        if (on_transfer && logic.transferred())
            on_transfer(logic.word());
        break;
    case Clock::divided_fall:
        logic.clock(edge.clock);
        break;
    }
    out = logic.outputs();
    this->edge = edge;
    if (edge.clock == Clock::reference_rise && (out.preset != out.hold || out.preset == out.preset_b))
        ++preset_mismatches;
    return edge;
}

void Bench::write(int address, int value) { accesses_.push_back({address, value}); }

void Bench::pause(int cycles) {
    for (int i = 0; i < cycles; ++i)
        accesses_.push_back({-1, 0});
}

bool Bench::run_until(const std::function<bool()>& done, double seconds) {
    double end = loop.time() + seconds;
    while (!done()) {
        if (loop.time() >= end)
            return false;
        step();
    }
    return true;
}

bool Bench::watch_until(const std::function<bool()>& seen, double seconds) {
    double end = loop.time() + seconds;
    while (loop.time() < end) {
        step();
        if (seen())
            return true;
    }
    return false;
}

void Bench::run_for(double seconds) {
    double end = loop.time() + seconds;
    while (loop.time() < end)
        step();
}

void Bench::run_cycles(long cycles) {
    long end = reference_cycles + cycles;
    while (reference_cycles < end)
        step();
}

void Bench::start(const Word& word, int control, int depth, int rate, int band, int delay) {
    logic.reset(true);
    run_cycles(4);
    logic.reset(false);
    out = logic.outputs();
    run_cycles(2);
    pause(delay);
    commit(word, control, depth, rate, band);
}

void Bench::commit(const Word& word, int control, int depth, int rate, int band) {
    write(nint_register, word.nint);
    write(frac_low_register, word.frac & 0xffff);
    write(frac_high_register, word.frac >> 16);
    write(depth_register, depth);
    write(rate_register, rate);
    write(band_register, band);
    write(ctrl_register, enable_bit | control | commit_bit);
}

Bench::Measure Bench::measure(long cycles) {
    while (step().clock != Clock::reference_rise)
        ;
    double first = loop.cycles();
    bool held = out.lock;
    long end = reference_cycles + cycles;
    while (reference_cycles < end)
        if (step().clock == Clock::reference_rise)
            held = held && out.lock;
    return {(loop.cycles() - first) / cycles, held};
}

// rings out of reach

Parameters scaled_ring(const Parameters& parameters, double factor) {
    Parameters scaled = parameters;
    for (ilona::Table& band : scaled.oscillator.bands)
        for (double& hz : band.y)
            hz *= factor;
    return scaled;
}

Parameters narrowed_ring(const Parameters& parameters, double reach) {
    Parameters narrow = parameters;
    double vpre = parameters.filter.vpre_v;
    for (int band = 0; band < 16; ++band) {
        double centre = parameters.oscillator.bands[band](vpre), top = band_top_hz(parameters, band);
        if (top <= centre)
            throw std::runtime_error("band " + std::to_string(band) + " does not rise above vpre");
        double factor = reach * centre / (top - centre);
        for (double& hz : narrow.oscillator.bands[band].y)
            hz = centre + (hz - centre) * factor;
    }
    return narrow;
}

Parameters scaled_pump(const Parameters& parameters, double factor) {
    if (!(factor > 0) || !std::isfinite(factor))
        throw std::runtime_error("a pump scale must be a positive number");
    Parameters weak = parameters;
    for (ilona::Table* table : {&weak.pump.nominal.up, &weak.pump.nominal.down})
        for (double& current : table->y)
            current *= factor;
    return weak;
}

// vctrl rises until the source current is gone and falls until the sink current is gone
double band_top_hz(const Parameters& parameters, int band) {
    const ilona::Table& up = parameters.pump.nominal.up;
    double top = up.x.back();
    for (std::size_t i = 0; i < up.x.size(); ++i)
        if (up.y[i] <= 0) {
            top = up.x[i];
            break;
        }
    return parameters.oscillator.bands[band](top);
}

double band_bottom_hz(const Parameters& parameters, int band) {
    const ilona::Table& down = parameters.pump.nominal.down;
    double bottom = down.x.front();
    for (std::size_t i = 0; i < down.x.size() && down.y[i] <= 0; ++i)
        bottom = down.x[i];
    return parameters.oscillator.bands[band](bottom);
}

// measurements

long longest_clean_run(const std::vector<bool>& outside) {
    if (outside.empty())
        throw std::runtime_error("no divided cycle to find a clean run in");
    long longest = 0, run = 0;
    for (bool flagged : outside) {
        run = flagged ? 0 : run + 1;
        longest = std::max(longest, run);
    }
    return longest;
}

std::uint32_t largest_step(const std::vector<std::uint32_t>& words) {
    constexpr std::uint32_t word_limit = 1u << 29;
    if (words.size() < 2)
        throw std::runtime_error("a step needs two words of the spread register");
    std::uint32_t largest = 0;
    for (std::size_t i = 0; i < words.size(); ++i) {
        if (words[i] >= word_limit)
            throw std::runtime_error("word " + std::to_string(words[i]) + " is wider than the spread register");
        if (i > 0)
            largest = std::max(largest, words[i] > words[i - 1] ? words[i] - words[i - 1] : words[i - 1] - words[i]);
    }
    return largest;
}

std::vector<long> top_crossings(const std::vector<std::uint32_t>& words, std::uint32_t whole) {
    if (words.size() < 2)
        throw std::runtime_error("a top crossing needs two words of the spread register");
    std::vector<long> crossings;
    for (std::size_t i = 0; i < words.size(); ++i) {
        if (words[i] > whole)
            throw std::runtime_error("word " + std::to_string(words[i]) + " is above the whole word of a down-spread");
        if (i > 0 && words[i] == whole && words[i - 1] != whole)
            crossings.push_back(static_cast<long>(i));
    }
    return crossings;
}

long foreign_words(const std::vector<std::uint32_t>& words, const std::vector<std::uint32_t>& committed) {
    if (words.empty() || committed.empty())
        throw std::runtime_error("foreign words need the register's words and the committed ones");
    std::vector<std::uint32_t> known = committed;
    std::sort(known.begin(), known.end());
    long foreign = 0;
    for (std::uint32_t word : words)
        foreign += !std::binary_search(known.begin(), known.end(), word);
    return foreign;
}

}  // namespace logic_bench
