#include "tasks.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <functional>
#include <random>
#include <stdexcept>
#include <vector>

#include "controller.hpp"
#include "loop.hpp"
#include "measure.hpp"

namespace ilona {

namespace {

constexpr double lock_limit_s = 40e-6;
constexpr std::uint32_t frac_one = 1u << 24;

enum Register { ctrl = 0, nint_register = 1, frac_low = 2, frac_high = 3, spread_depth = 4, spread_rate = 5 };

struct Word {
    int nint = 25;
    std::uint32_t frac = 0;

    // the modulator holds its input lsb at 1 in fractional mode
    double ratio() const { return nint + (frac ? (frac | 1u) : 0u) / double(frac_one); }

    static Word of(double ratio) {
        Word word;
        word.nint = static_cast<int>(std::floor(ratio));
        word.frac = static_cast<std::uint32_t>(std::llround((ratio - word.nint) * frac_one));
        if (word.frac >= frac_one) {
            ++word.nint;
            word.frac = 0;
        }
        return word;
    }
};

struct Spread {
    bool on = false;
    int depth_ppm = 0;
    int rate = 3968;
};

void figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }
void note(const std::string& text) { std::printf("# %s\n", text.c_str()); }

// a task's record, built as text and written whole
class Record {
public:
    void line(const char* format, ...) __attribute__((format(printf, 2, 3))) {
        char text[512];
        va_list arguments;
        va_start(arguments, format);
        int length = std::vsnprintf(text, sizeof text, format, arguments);
        va_end(arguments);
        if (length < 0 || length >= static_cast<int>(sizeof text))
            throw std::runtime_error("a record line does not fit in 512 characters");
        text_ += text;
        text_ += '\n';
    }

    void write(const std::string& path) const {
        std::ofstream file(path);
        file << text_;
        file.close();
        if (!file)
            throw std::runtime_error("can't write " + path);
        note("record written to " + path);
    }

private:
    std::string text_;
};

void estimate_note() {
    note("jitter figures are estimates: ngspice devices are silent in transient, so the noise tables come from "
         ".noise and the impulse sensitivity, and the ASAP7 cards leave the flicker level at the device model's "
         "uncalibrated default");
}

class Speed {
public:
    void add(long cycles) { cycles_ += cycles; }
    void print() const {
        double cpu = double(std::clock() - start_) / CLOCKS_PER_SEC;
        figure("model_cycles_per_cpu_s", cpu > 0 ? cycles_ / cpu : 0.0);
    }

private:
    std::clock_t start_ = std::clock();
    long cycles_ = 0;
};

// one reference edge of a cold start, timed from enable
struct StartSample {
    double time, vctrl, hz;
    int band;
    bool preset, lock;
};

// a run's window use, printed as NAME_b0_pct and NAME_b_pct, and a run without a locked cycle of either kind fails
void print_window(const WindowUse& use, const std::string& name) {
    for (int b_zero = 1; b_zero >= 0; --b_zero) {
        const WindowUse::Worst& item = use.worst[b_zero];
        if (item.cycles == 0)
            throw std::runtime_error(name + ": no locked cycle with B " + (b_zero ? "at zero" : "above zero"));
        char text[200];
        std::snprintf(text, sizeof text, "%s, B %s: %ld locked cycles, the largest error %+.1f ps against a side of "
                      "%.1f ps", name.c_str(), b_zero ? "at zero" : "above zero", item.cycles, item.error * 1e12,
                      item.side * 1e12);
        note(text);
        figure(name + (b_zero ? "_b0_pct" : "_b_pct"), 100 * item.share);
    }
}

// the loop and the Verilated logic clocked by it
class Bench {
public:
    Bench(const Parameters& p, const PumpSeed& seed) : loop(p, seed) {
        loop.on_comparison = [this](const Comparison& comparison) {
            if (logic.lock())
                window.add(comparison);
            if (on_comparison)
                on_comparison(comparison);
        };
    }
    Bench(const Bench&) = delete;
    Bench& operator=(const Bench&) = delete;

    Loop loop;
    Controller logic;
    long cycles = 0;
    double enabled_at = never, locked_at = never;
    double charge_at_enable = 0;  // largest filter node voltage at enable
    double last_outside = never;  // the last divided rise that flagged its cycle outside the phase window
    long outside_cycles = 0;
    double lock_fell_at = never;  // the first fall of lock after it rose
    WindowUse window;
    std::function<void(const Comparison&)> on_comparison;

    // every fourth reference edge from enable on, when set
    std::vector<StartSample>* trace = nullptr;

    ClockEdge step() {
        ClockEdge edge = loop.advance(logic.controls());
        int written = logic.clock(edge);
        if (edge.outside) {
            last_outside = edge.time;
            ++outside_cycles;
        }
        if (edge.clock == Clock::reference_rise) {
            ++cycles;
            if (written == ctrl && !std::isfinite(enabled_at)) {
                enabled_at = edge.time;
                charge_at_enable = std::max({std::abs(loop.v1()), std::abs(loop.vcp()), std::abs(loop.vctrl())});
            }
        }
        if (!std::isfinite(locked_at) && logic.lock())
            locked_at = edge.time;
        if (std::isfinite(locked_at) && !std::isfinite(lock_fell_at) && !logic.lock())
            lock_fell_at = edge.time;
        if (trace && edge.clock == Clock::reference_rise && std::isfinite(enabled_at) && cycles % 4 == 0) {
            const Oscillator& oscillator = loop.oscillator();
            double hz = oscillator.running(edge.time) ? oscillator.frequency(loop.vctrl()) : 0.0;
            trace->push_back({edge.time - enabled_at, loop.vctrl(), hz, oscillator.band, loop.controls().preset,
                              logic.lock()});
        }
        return edge;
    }

    void run_until(double time) {
        while (loop.time() < time)
            step();
    }

    void run_cycles(long count) {
        long end = cycles + count;
        while (cycles < end)
            step();
    }

    void start(const Word& word, const Spread& spread = {}) {
        logic.reset(true);
        run_cycles(4);
        logic.reset(false);
        run_cycles(2);
        logic.write(nint_register, word.nint);
        logic.write(frac_low, word.frac & 0xffff);
        logic.write(frac_high, word.frac >> 16);
        logic.write(spread_depth, spread.depth_ppm);
        logic.write(spread_rate, spread.rate);
        logic.write(ctrl, 1 | (spread.on ? 2 : 0) | 8);
    }

    void lock(const std::string& name) {
        while (!logic.lock()) {
            if (logic.cal_fail())
                throw std::runtime_error(name + ": the logic raised cal_fail");
            if (std::isfinite(enabled_at) && loop.time() > enabled_at + lock_limit_s)
                throw std::runtime_error(name + ": no lock within 40 us of enable");
            step();
        }
    }
};

std::string ratio_text(const Word& word) {
    char text[64];
    std::snprintf(text, sizeof text, "%d + %u/2^24 (%.6f)", word.nint, word.frac, word.ratio());
    return text;
}

// margin

int margin(const Parameters& p) {
    Speed speed;
    std::vector<int> bands = bands_in_use(p);
    Margin least = least_margin(p, {&p.pump.nominal});
    Margin low_seed = least_margin(p, {&p.pump.low});
    Margin high_seed = least_margin(p, {&p.pump.high});

    int middle = nearest_band(p, std::sqrt(output_low_hz * output_high_hz));
    LinearLoop centre = linear_loop(p, p.pump.nominal, middle, p.filter.vpre_v);
    double low = 1e18, high = 0;
    for (int band : bands) {
        double crossover = linear_loop(p, p.pump.nominal, band, p.filter.vpre_v).crossover_hz();
        low = std::min(low, crossover);
        high = std::max(high, crossover);
    }

    note("bands in use: " + std::to_string(bands.front()) + " to " + std::to_string(bands.back()));
    note("least margin in band " + std::to_string(least.band) + " at vctrl " + std::to_string(least.vctrl) +
         " V with the " + least.seed + " pump");
    note("crossover and bandwidth in band " + std::to_string(middle) + " at vpre with the nominal pump");
    figure("phase_margin_deg", least.degrees);
    figure("phase_margin_mid_deg", centre.phase_margin_deg());
    figure("phase_margin_low_seed_deg", low_seed.degrees);
    figure("phase_margin_high_seed_deg", high_seed.degrees);
    figure("crossover_mhz", centre.crossover_hz() / 1e6);
    figure("bandwidth_mhz", centre.bandwidth_hz() / 1e6);
    figure("crossover_low_mhz", low / 1e6);
    figure("crossover_high_mhz", high / 1e6);
    note("margin is a linear analysis and simulates no reference cycle");
    speed.print();
    return 0;
}

// lock

constexpr int lock_sweep_targets = 32;

// the phase at lock is the mean over 192 comparisons, which holds the modulator's second-order phase pattern to
// 2/192 of an oscillator cycle, against the same mean from 3 us after lock
constexpr std::size_t lock_phase_comparisons = 192;
constexpr double settled_from_s = 3e-6, settled_to_s = 4e-6, lock_phase_limit_s = 10e-12;

// Cold starts with the pump's up and down currents 8 % apart either way, at both ends of the range, each held for
// 20 us after lock, which must not fall.
constexpr double mismatch_share = 0.08, mismatch_hold_s = 20e-6;

void mismatch_starts(const Parameters& p, WindowUse& window, Speed& speed) {
    const double ratios[] = {19.9, 20.0, 25.0, 25.6};
    double latest = 0;
    for (double sign : {1.0, -1.0}) {
        PumpSeed seed = p.pump.nominal;
        for (double& value : seed.up.y)
            value *= 1 + sign * mismatch_share / 2;
        for (double& value : seed.down.y)
            value *= 1 - sign * mismatch_share / 2;
        for (double ratio : ratios) {
            Word word = Word::of(ratio);
            Bench bench(p, seed);
            char name[80];
            std::snprintf(name, sizeof name, "lock at N = %.1f with up %s down by 8 %%", ratio,
                          sign > 0 ? "above" : "below");
            bench.start(word);
            bench.lock(name);
            bench.run_until(bench.locked_at + mismatch_hold_s);
            if (std::isfinite(bench.lock_fell_at))
                throw std::runtime_error(std::string(name) + ": lock fell after rising");
            speed.add(bench.cycles);
            window.add(bench.window);
            latest = std::max(latest, bench.locked_at - bench.enabled_at);
            char text[200];
            std::snprintf(text, sizeof text, "%s: lock %.4f us in band %d, held 20 us", name,
                          (bench.locked_at - bench.enabled_at) * 1e6, bench.logic.band());
            note(text);
        }
    }
    figure("lock_time_mismatch_us", latest * 1e6);
}

int lock(const Parameters& p, const std::string& out, double pump_scale) {
    Speed speed;
    double reference = p.reference_hz, vpre = p.filter.vpre_v;
    int upper = std::min(nearest_band(p, 5.7e9), 14);
    int lower = std::max(upper - 2, 0);
    double top_third = p.oscillator.bands[upper](vpre) + 0.8 * (p.oscillator.bands[upper + 1](vpre) - p.oscillator.bands[upper](vpre));
    double midway = (p.oscillator.bands[lower](vpre) + p.oscillator.bands[lower + 1](vpre)) / 2;

    struct Case {
        std::string name;
        double hz;
        bool named;
    };
    std::vector<Case> cases = {{"top_third", top_third, true}, {"midway", midway, true}};
    for (int k = 0; k < lock_sweep_targets; ++k) {
        double hz = output_low_hz + k * (output_high_hz - output_low_hz) / (lock_sweep_targets - 1);
        std::string name = k == 0 ? "low" : k == lock_sweep_targets - 1 ? "high" : "sweep" + std::to_string(k);
        cases.push_back({name, hz, k == 0 || k == lock_sweep_targets - 1});
    }

    double worst = 0;
    bool inside = true;
    WindowUse window;
    std::vector<StartSample> trace, worst_trace;
    std::vector<LockPhase> phases;
    std::string worst_case;
    double worst_hz = 0, worst_target = 0;
    for (const Case& item : cases) {
        Word word = Word::of(item.hz / reference);
        Bench bench(p, p.pump.nominal);
        trace.clear();
        if (!out.empty())
            bench.trace = &trace;
        std::vector<double> errors, references;
        bench.on_comparison = [&](const Comparison& comparison) {
            errors.push_back(comparison.error());
            references.push_back(comparison.reference);
        };
        bench.start(word);
        bench.lock("lock " + item.name);
        if (bench.charge_at_enable != 0)
            throw std::runtime_error("lock " + item.name + ": the filter held charge at enable");
        std::size_t at_lock = errors.size();
        double locked = bench.locked_at;
        bench.run_until(locked + settled_from_s);
        double sum = 0;
        long count = 0;
        while (bench.loop.time() < locked + settled_to_s)
            if (bench.step().clock == Clock::reference_rise) {
                sum += bench.loop.vctrl();
                ++count;
            }
        if (std::isfinite(bench.lock_fell_at))
            throw std::runtime_error("lock " + item.name + ": lock fell within 4 us of rising");
        window.add(bench.window);
        double vctrl = sum / count, time = locked - bench.enabled_at;
        speed.add(bench.cycles);

        std::size_t settled = std::lower_bound(references.begin(), references.end(), locked + settled_from_s) - references.begin();
        if (settled + lock_phase_comparisons > references.size() ||
            references[settled + lock_phase_comparisons - 1] > locked + settled_to_s)
            throw std::runtime_error("lock " + item.name + ": too few comparisons from 3 to 4 us after lock");
        LockPhase phase = lock_phase(errors, at_lock, settled, lock_phase_comparisons);
        phases.push_back(phase);

        std::string text = item.name + ", " + std::to_string(item.hz / 1e9) + " GHz, N = " + ratio_text(word);
        char line[240];
        char window[80] = "no cycle outside the window";
        if (bench.outside_cycles)
            std::snprintf(window, sizeof window, "%ld cycles outside the window, the last %.3f us before lock",
                          bench.outside_cycles, (locked - bench.last_outside) * 1e6);
        std::snprintf(line, sizeof line, ": lock %.4f us in band %d, vctrl %.4f V, phase at lock %+.2f ps from its settled "
                      "%+.2f ps, %s", time * 1e6, bench.logic.band(), vctrl, phase.distance() * 1e12, phase.settled * 1e12,
                      window);
        note(text + line);
        if (item.named) {
            figure("lock_" + item.name + "_us", time * 1e6);
            figure("band_" + item.name, bench.logic.band());
            figure("vctrl_" + item.name + "_v", vctrl);
        }
        if (time > worst) {
            worst_trace = trace;
            worst_case = text;
            worst_hz = word.ratio() * reference;
            worst_target = item.hz;
        }
        worst = std::max(worst, time);
        if (vctrl < window_low_v || vctrl > window_high_v)
            inside = false;
    }
    if (pump_scale == 1)
        mismatch_starts(p, window, speed);
    print_window(window, "lock_window");

    std::size_t farthest = worst_lock_phase(phases);
    double phase_at_lock = std::abs(phases[farthest].distance());
    if (pump_scale != 1)
        note("every pump current table scaled by " + std::to_string(pump_scale));
    note("cold starts from an empty filter, " + std::to_string(cases.size()) + " targets, the worst: " + worst_case);
    note("phase at lock: mean detector error over the " + std::to_string(lock_phase_comparisons) +
         " comparisons before lock against the same mean from 3 us after lock, farthest at " + cases[farthest].name);
    figure("lock_time_us", worst * 1e6);
    figure("lock_target_ghz", worst_target / 1e9);
    figure("lock_targets", cases.size());
    figure("lock_phase_ps", phase_at_lock * 1e12);
    figure("lock_phase_target_ghz", cases[farthest].hz / 1e9);
    if (!out.empty()) {
        Record record;
        record.line("# cold start of the slowest case: %s", worst_case.c_str());
        record.line("# lock_us = %.6g", worst * 1e6);
        record.line("# target_hz = %.9g", worst_hz);
        record.line("time_s,vctrl_v,frequency_hz,band,preset,lock");
        for (const StartSample& sample : worst_trace)
            record.line("%.6e,%.6f,%.7e,%d,%d,%d", sample.time, sample.vctrl, sample.hz, sample.band, sample.preset,
                        sample.lock);
        record.write(out);
    }
    speed.print();
    if (!inside) {
        std::fprintf(stderr, "ilona_model: a settled vctrl lies outside 0.25 to 0.45 V\n");
        return 1;
    }
    if (phase_at_lock > lock_phase_limit_s) {
        std::fprintf(stderr, "ilona_model: the phase at lock lies %.2f ps from its settled value at %s, beyond 10 ps\n",
                     phase_at_lock * 1e12, cases[farthest].name.c_str());
        return 1;
    }
    return 0;
}

// spur

constexpr int spur_random_words = 35;

std::vector<Word> spur_words(double reference_hz, std::uint64_t seed) {
    const double fixed[] = {0.5, 0.25, 0.75, 0.125, 1.0 / 16, 5.0 / 16, 15.0 / 32, 17.0 / 32, 1.0 / 64, 3.0 / 64,
                            1.0 / 3, 0.1, 0.2};
    std::vector<Word> words;
    for (double fraction : fixed)
        words.push_back(Word::of(23 + fraction));

    // near 0, 1/2 and 1, where the spur falls inside the loop bandwidth
    for (std::uint32_t offset : {1u << 10, 1u << 12, 3u << 12, 1u << 14}) {
        words.push_back({23, offset});
        words.push_back({23, frac_one / 2 + offset});
        words.push_back({23, frac_one / 2 - offset});
        words.push_back({22, frac_one - offset});
    }

    // a word d above p/q puts its lowest spur at q d times the reference, here from 0.6 to 2.9 MHz and between bins,
    // on both sides of every integer part, because the worst of them lies near another integer at every corner
    auto near = [&](std::uint32_t base, int q, double spur_hz) {
        return base + static_cast<std::uint32_t>(std::llround(spur_hz / (q * reference_hz) * frac_one));
    };
    for (double spur_hz : {0.6e6, 1.2e6, 1.8e6, 2.4e6, 2.9e6}) {
        for (int nint = 20; nint <= 25; ++nint) {
            words.push_back({nint, near(0, 1, spur_hz)});
            words.push_back({nint - 1, frac_one - near(0, 1, spur_hz)});
        }
        words.push_back({23, near(frac_one / 2, 2, spur_hz)});
    }
    words.push_back({23, near(frac_one / 3, 3, 1.5e6)});
    words.push_back({23, near(frac_one / 4, 4, 2.5e6)});

    std::mt19937_64 engine(seed * 104729 + 17);
    for (int k = 0; k < spur_random_words; ++k) {
        int nint = 20 + static_cast<int>(engine() % 5);
        words.push_back({nint, static_cast<std::uint32_t>(engine() % frac_one)});
    }
    return words;
}

// every run records 2^19 samples (1.9 kHz bins) from 3 us after lock, so the words near an integer show their
// spur at 15 kHz. The spur of a word near a rational moves over milliseconds, so the eight runs with the highest
// first record run again with four records back to back, to 2.1 ms after lock. Where every run lies near the
// modulator's floor a margin in dB would take all of them again.
constexpr int spur_records = 4, spur_rechecked = 8;
constexpr std::size_t spur_samples = 1 << 19;
constexpr double spur_lead_s = 3e-6;
constexpr int spur_guard_bins = 5;

struct Spur {
    Line line;
    double record_s = 0;  // start of the record that holds it, from lock
};

Spur worst_spur(const Parameters& p, const PumpSeed& seed, const Word& word, int records, Speed& speed) {
    Bench bench(p, seed);
    bench.start(word);
    bench.lock("spur at N = " + ratio_text(word));
    bench.run_until(bench.locked_at + spur_lead_s);
    double rate = bench.loop.sample_rate(), duration = records * spur_samples / rate;
    bench.loop.record_phase(duration);
    bench.run_until(bench.loop.time() + duration + 2 / p.reference_hz);
    speed.add(bench.cycles);

    const std::vector<double>& record = bench.loop.phase_record();
    if (record.size() < records * spur_samples)
        throw std::runtime_error("the spur record at N = " + ratio_text(word) + " is short");
    Spur worst;
    for (int part = 0; part < records; ++part) {
        auto begin = record.begin() + part * spur_samples;
        Line line = worst_line(std::vector<double>(begin, begin + spur_samples), rate, p.reference_hz, spur_guard_bins);
        if (line.dbc > worst.line.dbc)
            worst = {line, spur_lead_s + part * spur_samples / rate};
    }
    return worst;
}

int spur(const Parameters& p, std::uint64_t seed) {
    Speed speed;
    std::vector<Word> words = spur_words(p.reference_hz, seed);
    PumpSeed mirrored = p.pump.worst;
    std::swap(mirrored.up, mirrored.down);
    mirrored.name = "worst, source and sink swapped";

    struct Run {
        const PumpSeed* pump;
        Word word;
        Spur found;
    };
    std::vector<Run> runs;
    double first = -1e300;
    for (const PumpSeed* pump : {&p.pump.worst, static_cast<const PumpSeed*>(&mirrored)})
        for (const Word& word : words) {
            runs.push_back({pump, word, worst_spur(p, *pump, word, 1, speed)});
            first = std::max(first, runs.back().found.line.dbc);
        }
    std::vector<Run*> order;
    for (Run& run : runs)
        order.push_back(&run);
    std::stable_sort(order.begin(), order.end(),
                     [](const Run* a, const Run* b) { return a->found.line.dbc > b->found.line.dbc; });
    int rechecked = std::min<int>(spur_rechecked, order.size());
    double last = order[rechecked - 1]->found.line.dbc;
    for (int k = 0; k < rechecked; ++k)
        order[k]->found = worst_spur(p, *order[k]->pump, order[k]->word, spur_records, speed);
    const Run* worst = &runs.front();
    for (const Run& run : runs)
        if (run.found.line.dbc > worst->found.line.dbc)
            worst = &run;

    double rate = 4 * p.reference_hz;
    char text[200];
    note(std::to_string(words.size()) + " words, each with the worst pump seed (" + std::to_string(p.pump.worst.seed) +
         ") and with its source and sink swapped");
    std::snprintf(text, sizeof text, "records of %.1f us from %.0f us after lock, %.0f Hz bins, bins below %.0f Hz left out",
                  1e6 * spur_samples / rate, 1e6 * spur_lead_s, rate / spur_samples, spur_guard_bins * rate / spur_samples);
    note(text);
    std::snprintf(text, sizeof text, "the %d runs with the highest first record (%.2f to %.2f dBc) ran on to %.2f ms after lock",
                  rechecked, first, last, 1e3 * (spur_lead_s + spur_records * spur_samples / rate));
    note(text);
    note("worst at N = " + ratio_text(worst->word) + " with the " + worst->pump->name + " pump");
    note("the figure is the highest bin of the output phase spectrum outside the carrier and the reference "
         "harmonics, so shaped modulator noise in one bin counts as a spur");
    figure("frac_spur_dbc", worst->found.line.dbc);
    figure("frac_spur_offset_mhz", worst->found.line.offset_hz / 1e6);
    figure("frac_spur_ratio", worst->word.ratio());
    figure("frac_spur_record_us", worst->found.record_s * 1e6);
    figure("frac_spur_first_dbc", first);
    figure("frac_spur_rechecked", rechecked);
    figure("frac_spur_words", words.size());
    speed.print();
    return 0;
}

// jitter

constexpr double jitter_low_hz = 1e4, jitter_high_hz = 1e8;

double jitter_s(const Parameters& p, const Word& word, const NoiseSources& sources, Speed& speed,
                std::vector<NoiseBand>* bands = nullptr) {
    Bench bench(p, p.pump.nominal);
    bench.start(word);
    bench.lock("jitter at N = " + ratio_text(word));
    bench.run_until(bench.locked_at + 3e-6);
    double duration = (1 << 19) / bench.loop.sample_rate(), lead = 2e-6;
    if (sources.any())
        bench.loop.add_noise(sources, lead + duration + 1e-6);
    bench.run_until(bench.loop.time() + lead);
    bench.loop.record_phase(duration);
    bench.run_until(bench.loop.time() + duration + 2 / p.reference_hz);
    speed.add(bench.cycles);

    Spectrum measured = spectrum(bench.loop.phase_record(), bench.loop.sample_rate());
    if (bands)
        *bands = noise_bands(measured, jitter_low_hz, jitter_high_hz, 20);
    return integrated_jitter_s(measured, word.ratio() * p.reference_hz, jitter_low_hz, jitter_high_hz);
}

// L(f) of each run in dBc/Hz, the bands of every run being the same
void write_phase_noise(const Parameters& p, const std::vector<std::string>& names,
                       const std::vector<std::vector<NoiseBand>>& curves, const std::string& out) {
    Record record;
    record.line("# integer mode at N = 25, nominal pump, %g Hz to %g Hz, each source alone and all together",
                jitter_low_hz, jitter_high_hz);
    record.line("# carrier_hz = %.9g", 25 * p.reference_hz);
    std::string header = "offset_hz,width_hz";
    for (const std::string& name : names)
        header += "," + name + "_dbc_hz";
    record.line("%s", header.c_str());
    for (std::size_t row = 0; row < curves.front().size(); ++row) {
        std::string line;
        char field[48];
        std::snprintf(field, sizeof field, "%.6e,%.6e", curves.front()[row].offset_hz, curves.front()[row].width_hz);
        line += field;
        for (const std::vector<NoiseBand>& curve : curves) {
            if (curve.size() != curves.front().size() || curve[row].width_hz != curves.front()[row].width_hz)
                throw std::runtime_error("the noise bands of the jitter runs differ");
            // cycles^2/Hz of phase to single-sideband dBc/Hz
            double dbc = 10 * std::log10(2 * M_PI * M_PI * curve[row].density + 1e-300);
            std::snprintf(field, sizeof field, ",%.4f", dbc);
            line += field;
        }
        record.line("%s", line.c_str());
    }
    record.write(out);
}

int jitter(const Parameters& p, std::uint64_t seed, const std::string& out) {
    Speed speed;
    std::vector<std::string> names;
    std::vector<std::vector<NoiseBand>> curves;
    struct Mode {
        std::string name;
        Word word;
    };
    for (const Mode& mode : {Mode{"int", Word{25, 0}}, Mode{"frac", Word::of(25.6)}}) {
        // the integer mode's densities are written, the total and each source alone
        bool kept = !out.empty() && mode.name == "int";
        auto keep = [&](const std::string& name) {
            names.push_back(name);
            curves.emplace_back();
            return &curves.back();
        };
        NoiseSources all{true, true, true, true, true, seed};
        double total = jitter_s(p, mode.word, all, speed, kept ? keep("total") : nullptr);

        struct Source {
            std::string name;
            NoiseSources sources;
        };
        std::vector<Source> sources = {{"ring", {true, false, false, false, false, seed}},
                                       {"converter", {false, true, false, false, false, seed}},
                                       {"pump", {false, false, true, false, false, seed}},
                                       {"reference", {false, false, false, true, false, seed}},
                                       {"filter", {false, false, false, false, true, seed}}};

        // the modulator runs in every fractional run, so each source is its excess over the modulator alone
        double floor = 0;
        if (mode.name == "frac") {
            floor = jitter_s(p, mode.word, NoiseSources{false, false, false, false, false, seed}, speed);
            sources.push_back({"modulator", {}});
        }
        std::vector<double> alone;
        double sum = 0;
        for (const Source& source : sources) {
            double own = source.name == "modulator"
                             ? floor
                             : jitter_s(p, mode.word, source.sources, speed, kept ? keep(source.name) : nullptr);
            if (source.name != "modulator")
                own = std::sqrt(std::max(0.0, own * own - floor * floor));
            alone.push_back(own);
            sum += own * own;
        }
        note(mode.name + " mode at N = " + ratio_text(mode.word) + ", 10 kHz to 100 MHz");
        figure("jitter_" + mode.name + "_ps", total * 1e12);
        for (std::size_t i = 0; i < sources.size(); ++i) {
            figure("jitter_" + mode.name + "_" + sources[i].name + "_ps", alone[i] * 1e12);
            figure("jitter_" + mode.name + "_" + sources[i].name + "_share_pct", 100 * alone[i] * alone[i] / sum);
        }
    }
    if (!out.empty())
        write_phase_noise(p, names, curves, out);
    estimate_note();
    speed.print();
    return 0;
}

// spread

// windows of 512 reference cycles, because over 64 the modulator's phase at the window ends gives an error near
// 80 ppm whatever the depth
constexpr int spread_window = 512;

// every spread run goes on to 100 us after lock, which must not fall
constexpr double spread_hold_s = 100e-6;

Profile spread_profile(const Parameters& p, const Word& word, const Spread& spread, WindowUse& use, Speed& speed) {
    Bench bench(p, p.pump.nominal);
    bench.start(word, spread);
    bench.lock("spread at N = " + ratio_text(word));
    bench.run_until(bench.locked_at + 2e-6);

    // mean ratio over windows of reference cycles
    const int window = spread_window;
    double reference_period = 1 / p.reference_hz, period = 2.0 * spread.rate * reference_period;
    std::vector<double> starts, ratios;
    double last = -1, last_time = 0;
    double stop = bench.loop.time() + 2.25 * period;
    while (bench.loop.time() < stop) {
        if (bench.step().clock != Clock::reference_rise || bench.cycles % window)
            continue;
        if (last >= 0) {
            starts.push_back(last_time);
            ratios.push_back((bench.loop.cycles() - last) / window);
        }
        last = bench.loop.cycles();
        last_time = bench.loop.time();
    }
    bench.run_until(bench.locked_at + spread_hold_s);
    if (std::isfinite(bench.lock_fell_at))
        throw std::runtime_error("spread at N = " + ratio_text(word) + ": lock fell after rising");
    use.add(bench.window);
    speed.add(bench.cycles);

    // judge the last two periods
    std::size_t first = ratios.size() - static_cast<std::size_t>(2 * period / (window * reference_period));
    starts.erase(starts.begin(), starts.begin() + first);
    ratios.erase(ratios.begin(), ratios.begin() + first);
    return triangle_profile(starts, ratios, window * reference_period, period, word.ratio(), spread.depth_ppm * 1e-6);
}

// output phase of a noiseless run from 2 us after lock
std::vector<double> output_phase(const Parameters& p, const Word& word, const Spread& spread, std::size_t samples,
                                 Speed& speed) {
    Bench bench(p, p.pump.nominal);
    bench.start(word, spread);
    bench.lock("spectrum at N = " + ratio_text(word));
    bench.run_until(bench.locked_at + 2e-6);
    double duration = samples / bench.loop.sample_rate();
    bench.loop.record_phase(duration);
    bench.run_until(bench.loop.time() + duration + 2 / p.reference_hz);
    speed.add(bench.cycles);
    return bench.loop.phase_record();
}

// the output around its carrier with and without the spread, peak-held in parts of a 250th of the depth from 1.5
// depths below to half a depth above, one part centred on the carrier
void write_spectrum(const Parameters& p, const Word& word, const Spread& spread, const std::string& out, Speed& speed) {
    // the window weighs the middle of the record, so it must span several triangle periods to weigh every
    // frequency of the sweep alike
    const std::size_t samples = 1 << 17;
    const int parts = 500, below = 375;
    double carrier = word.ratio() * p.reference_hz, rate = 4 * p.reference_hz, depth = spread.depth_ppm * 1e-6;
    double width = 2 * depth * carrier / parts, low = -(below + 0.5) * width, high = low + parts * width;
    CarrierSpectrum plain = carrier_spectrum(output_phase(p, word, Spread{}, samples, speed), rate, carrier);
    CarrierSpectrum spread_out = carrier_spectrum(output_phase(p, word, spread, samples, speed), rate, carrier);
    CarrierSpectrum plain_held = peak_hold(plain, low, high, parts), spread_held = peak_hold(spread_out, low, high, parts);

    Record record;
    record.line("# N = %s, without spread and with %d ppm down-spread of half-period %d divided cycles, no noise",
                ratio_text(word).c_str(), spread.depth_ppm, spread.rate);
    record.line("# carrier_hz = %.9g", carrier);
    record.line("# resolution_hz = %.6g", plain.resolution);
    record.line("# part_hz = %.6g", width);
    record.line("offset_hz,unspread_dbc,spread_dbc");
    for (int part = 0; part < parts; ++part)
        record.line("%.6e,%.3f,%.3f", low + (part + 0.5) * width, plain_held.dbc[part],
                    spread_held.dbc[part]);
    record.write(out);
}

int spread(const Parameters& p, const std::string& out) {
    Speed speed;
    struct Case {
        std::string name;
        Word word;
    };
    std::vector<Case> cases = {{"w2", Word::of(24.05)}, {"r6", Word{20, 0}}, {"r6_lsb", Word{25, 1}}, {"mid", Word::of(22.37)}};
    const int depths[] = {1000, 2500, 5000};
    // SPREAD_RATE at the top of its range, in the middle and at the bottom: 30.0, 31.5 and 33.0 kHz in lock
    const int half_periods[] = {4166, 3968, 3788};
    double worst = 0;
    std::string worst_setting;
    WindowUse window;
    for (const Case& item : cases)
        for (int depth : depths)
            for (int half_period : half_periods) {
                Spread spread{true, depth, half_period};
                Profile profile = spread_profile(p, item.word, spread, window, speed);
                char setting[160];
                std::snprintf(setting, sizeof setting, "%s, N = %s, %d ppm, half-period %d divided cycles (%.1f kHz)",
                              item.name.c_str(), ratio_text(item.word).c_str(), depth, spread.rate,
                              p.reference_hz / (2 * half_period) / 1e3);
                char result[96];
                std::snprintf(result, sizeof result, ": error %.3f %%, span %.1f ppm", profile.error_pct, profile.depth_ppm);
                note(std::string(setting) + result);
                if (depth == 5000 && half_period == 3968) {
                    figure("spread_" + item.name + "_error_pct", profile.error_pct);
                    figure("spread_" + item.name + "_depth_ppm", profile.depth_ppm);
                }
                if (profile.error_pct > worst) {
                    worst = profile.error_pct;
                    worst_setting = setting;
                }
            }
    note("worst: " + worst_setting);
    figure("spread_error_pct", worst);
    note("every spread setting held lock for 100 us after it rose");
    print_window(window, "spread_window");
    if (!out.empty())
        write_spectrum(p, Word{20, 0}, Spread{true, 5000, 3968}, out, speed);
    speed.print();
    return 0;
}

// step

constexpr int step_ratio = 25;
constexpr double step_s = 20e-12, step_settle_s = 10e-6;
constexpr std::size_t step_before = 50, step_after = 100;

struct StepResponse {
    std::vector<double> before, after;
};

// next() advances a settled loop by one edge, and the reference moves at the first rise after step_before comparisons
template <class Next>
StepResponse take_step(Loop& loop, Next next) {
    StepResponse response;
    double stepped_at = never;
    loop.on_comparison = [&](const Comparison& comparison) {
        (comparison.reference > stepped_at ? response.after : response.before).push_back(comparison.error());
    };
    while (response.before.size() < step_before)
        next();
    while (next().clock != Clock::reference_rise)
        ;
    stepped_at = loop.time();
    loop.delay_reference(step_s);
    while (response.after.size() < step_after)
        next();
    loop.on_comparison = nullptr;
    return response;
}

int step(const Parameters& p, int band, const std::string& out) {
    Speed speed;
    StepResponse response;
    if (band < 0) {
        Bench bench(p, p.pump.nominal);
        bench.start(Word{step_ratio, 0});
        bench.lock("step");
        bench.run_until(bench.locked_at + step_settle_s);
        response = take_step(bench.loop, [&] { return bench.step(); });
        speed.add(bench.cycles);
        note("band " + std::to_string(bench.logic.band()) + " from the logic's band search");
    } else {
        // closed at once, as the transistor settling run starts, with every filter node at the word's control voltage
        Loop loop(p, p.pump.nominal);
        Controls closed;
        closed.en_bias = closed.en_osc = closed.en_cp = true;
        closed.band = band;
        closed.a = step_ratio / 4;
        closed.b = step_ratio % 4;
        double vctrl = 0;
        try {
            vctrl = control_for(p.oscillator.bands[band], step_ratio * p.reference_hz);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error("step in band " + std::to_string(band) + ": " + error.what());
        }
        loop.charge_filter(vctrl);
        long cycles = 0;
        auto next = [&] {
            ClockEdge edge = loop.advance(closed);
            cycles += edge.clock == Clock::reference_rise;
            return edge;
        };
        while (loop.time() < step_settle_s)
            next();
        response = take_step(loop, next);
        speed.add(cycles);
        note("band " + std::to_string(band) + ", loop closed at once from vctrl " + std::to_string(vctrl) + " V");
    }

    double residual = 0;
    for (std::size_t i = response.before.size() - step_before; i < response.before.size(); ++i)
        residual += response.before[i] / step_before;
    double peak = 0;
    std::ofstream file(out);
    if (!file)
        throw std::runtime_error("can't write " + out);
    file << "cycle,phase_error_s\n";
    for (std::size_t i = 0; i < step_after; ++i) {
        char line[64];
        std::snprintf(line, sizeof line, "%zu,%.6e\n", i, response.after[i]);
        file << line;
        peak = std::max(peak, std::abs(response.after[i] - residual));
    }
    if (!file)
        throw std::runtime_error("can't write " + out);

    note("integer mode at N = 25, reference 20 ps later from cycle 0, phase error as divided minus reference");
    figure("step_residual_ps", residual * 1e12);
    figure("step_peak_ps", peak * 1e12);
    figure("step_last_ps", (response.after.back() - residual) * 1e12);
    speed.print();
    return 0;
}

// parts of the parameter file that a task can't run without

enum Part : unsigned { all_bands = 1, start_up = 2, seeds = 4, noise = 8, window = 16 };

void require(const Parameters& p, const std::string& task, unsigned parts) {
    auto lacks = [&](const std::string& part) {
        throw ParameterError("the task " + task + " needs " + part + ", which the parameter file leaves out");
    };
    std::size_t bands = p.bands_given().size();
    if ((parts & all_bands) && bands != 16)
        throw ParameterError("the task " + task + " needs all 16 bands, and the parameter file holds " +
                             std::to_string(bands));
    if ((parts & start_up) && !p.start_up)
        lacks("the start-up (pump.enable_t_s, pump.enable_share and oscillator.start_s)");
    if ((parts & seeds) && !p.pump.seeds)
        lacks("the pump's seed tables (pump.worst_seed, low_seed and high_seed)");
    if ((parts & noise) && !p.noise_given)
        lacks("the noise section");
    if ((parts & window) && !p.window_given)
        lacks("the phase window's offsets (window.up_s and window.down_s)");
}

// the given band, or the only band of the file, or -1 for the band search
int step_band(const Parameters& p, int band) {
    std::vector<int> given = p.bands_given();
    if (band < 0 && given.size() == 1)
        band = given.front();
    if (band < 0)
        require(p, "step", all_bands | start_up | window);
    else if (!p.has_band(band))
        throw ParameterError("band " + std::to_string(band) + " of the step task is not in the parameter file");
    return band;
}

}  // namespace

int run_task(const Parameters& p, const TaskOptions& options) {
    if (options.band >= 0 && options.task != "step")
        throw std::runtime_error("--band is for the step task only");
    if (!(options.pump_scale > 0) || !std::isfinite(options.pump_scale))
        throw std::runtime_error("the pump scale must be a positive number");
    if (options.pump_scale != 1 && options.task != "lock")
        throw std::runtime_error("--pump-scale is for the lock task only");
    note("parameters: " + p.generator + ", corner " + p.corner);
    auto no_record = [&] {
        if (!options.out.empty())
            throw std::runtime_error("the task " + options.task + " writes no record, so it takes no --out");
    };
    if (options.task == "margin") {
        require(p, "margin", all_bands | seeds);
        no_record();
        return margin(p);
    }
    if (options.task == "lock") {
        require(p, "lock", all_bands | start_up | window);
        if (options.pump_scale == 1)
            return lock(p, options.out, 1);
        Parameters scaled = p;
        for (PumpSeed* seed : {&scaled.pump.nominal, &scaled.pump.worst, &scaled.pump.low, &scaled.pump.high})
            for (Table* table : {&seed->up, &seed->down})
                for (double& value : table->y)
                    value *= options.pump_scale;
        return lock(scaled, options.out, options.pump_scale);
    }
    if (options.task == "spur") {
        require(p, "spur", all_bands | start_up | seeds | window);
        no_record();
        return spur(p, options.seed);
    }
    if (options.task == "jitter") {
        require(p, "jitter", all_bands | start_up | noise | window);
        if (!p.filter_noise_given)
            throw ParameterError("the task jitter needs the filter's noise (noise.filter_v2_hz), which the parameter "
                                 "file leaves out");
        return jitter(p, options.seed, options.out);
    }
    if (options.task == "spread") {
        require(p, "spread", all_bands | start_up | window);
        return spread(p, options.out);
    }
    if (options.task == "step")
        return step(p, step_band(p, options.band), options.out.empty() ? "model_step.csv" : options.out);
    throw std::runtime_error("no task called " + options.task);
}

}  // namespace ilona
