#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <deque>
#include <exception>
#include <functional>
#include <random>
#include <string>
#include <vector>

#include "harness.hpp"
#include "measure.hpp"

using namespace logic_bench;

namespace {

constexpr double reference_hz = 1 / reference_period;
constexpr double lock_limit_s = 10e-6;
constexpr double relock_limit_s = 40e-6;
constexpr double output_limit_ppm = 20;
constexpr long output_cycles = 2048;
constexpr double profile_limit_pct = 5;
constexpr double preset_limit_v = 0.005;
// The reference side calls a stall 128 cycles after the last heartbeat change that it saw, which came 2 or 3
// cycles late through its synchroniser and up to 8 tc cycles before the stop, so loss_of_lock follows a stop by 123
// to 131 reference cycles. The limit keeps one cycle over that.
constexpr long stall_limit_cycles = 2 * window + 4;
constexpr long reference_stop_limit_cycles = 75;
constexpr double reference_stop_s = 10e-6;
constexpr double phase_step_limit = 0.5;

template <typename... Values>
std::string format(const char* pattern, Values... values) {
    char text[640];
    std::snprintf(text, sizeof text, pattern, values...);
    return text;
}

struct Verdict {
    bool pass = true;
    std::string figures, misses;

    void figure(const std::string& text) { figures += (figures.empty() ? "" : ", ") + text; }
    void judge(bool condition, const std::string& miss) {
        if (condition)
            return;
        pass = false;
        misses += (misses.empty() ? "" : "; ") + miss;
    }
};

double microseconds(double seconds) { return seconds * 1e6; }

bool wait_lock(Bench& bench, double limit, double& taken) {
    double from = bench.loop.time();
    bool locked = bench.run_until([&] { return bench.out.lock; }, limit);
    taken = bench.loop.time() - from;
    return locked;
}

// mean output ratio over 2048 reference cycles, from 2 us after lock
void judge_output(Bench& bench, const Word& word, Verdict& verdict) {
    bench.run_for(2e-6);
    Bench::Measure measured = bench.measure(output_cycles);
    double ppm = (measured.ratio / word.ratio() - 1) * 1e6;
    verdict.figure(format("output %.6f GHz, %+.2f ppm off N = %s (limit %g)", measured.ratio * reference_hz / 1e9, ppm,
                          word.text().c_str(), output_limit_ppm));
    verdict.judge(std::abs(ppm) <= output_limit_ppm, "output off its word");
    verdict.judge(measured.held, "lock fell while the output was measured");
}

bool start_state(const Outputs& out) {
    return out.preset && out.hold && !out.preset_b && out.band == 8 && out.ratio == 24 && !out.lock;
}

// cases

Verdict cold_start(const Parameters& p) {
    Verdict verdict;
    Bench bench(p);
    Word word = Word::of(22.0);

    // registers written without enable, so the ring must stay silent
    bench.logic.reset(true);
    bench.run_cycles(4);
    bench.logic.reset(false);
    bench.write(nint_register, word.nint);
    bench.write(ctrl_register, commit_bit);
    bench.run_for(1e-6);
    const Outputs& out = bench.out;
    verdict.judge(bench.loop.cycles() == 0 && bench.divided_cycles == 0, "the oscillator ran before enable");
    verdict.judge(!out.en_bias && !out.en_osc && !out.en_cp && start_state(out) && !out.loss_of_lock && !out.cal_fail,
                  "outputs before enable are not the start state");

    bench.write(ctrl_register, enable_bit | commit_bit);
    bench.run_until([&] { return std::isfinite(bench.enabled_at); }, 1e-6);
    bench.run_cycles(1);
    verdict.judge(out.en_bias && out.en_osc && out.en_cp && out.preset && out.hold,
                  "enable did not raise the analog enables with preset and hold on the next cycle");

    // the detector is held with the preset, so the search must leave vctrl at vpre once it has settled
    bool flagged = false;
    double vpre = p.filter.vpre_v, drift = 0;
    bool locked = bench.run_until(
        [&] {
            flagged = flagged || out.cal_fail || out.loss_of_lock;
            if (out.preset && bench.loop.time() > bench.enabled_at + 1e-6)
                drift = std::max(drift, std::abs(bench.loop.vctrl() - vpre));
            return out.lock;
        },
        lock_limit_s);
    double time = bench.loop.time() - bench.enabled_at;
    verdict.figure(format("vctrl within %.2f mV of vpre through the search (limit %g), lock %.2f us after enable "
                          "(limit %g) at band %d",
                          drift * 1e3, preset_limit_v * 1e3, microseconds(time), microseconds(lock_limit_s),
                          out.band));
    verdict.judge(drift <= preset_limit_v, "vctrl left vpre during the search");
    verdict.judge(locked && time <= lock_limit_s, "no lock in time");
    verdict.judge(!flagged, "cal_fail or loss_of_lock on the way");
    if (locked)
        judge_output(bench, word, verdict);
    return verdict;
}

Verdict disable_enable(const Parameters& p) {
    Verdict verdict;
    Bench bench(p);
    Word word = Word::of(23.5);
    const Outputs& out = bench.out;
    double taken = 0;
    bench.start(word);
    verdict.judge(wait_lock(bench, relock_limit_s, taken), "no first lock");
    bench.run_for(2e-6);

    bench.write(ctrl_register, 0);
    bench.run_until([&] { return bench.port_idle(); }, 1e-6);
    bench.run_cycles(3);
    verdict.judge(!out.en_bias && !out.en_osc && !out.en_cp && start_state(out) && !out.loss_of_lock,
                  "disable did not give the start state without loss_of_lock");
    double cycles = bench.loop.cycles();
    bench.run_for(1e-6);
    verdict.judge(bench.loop.cycles() == cycles, "the oscillator ran while disabled");

    bench.write(ctrl_register, enable_bit);
    bench.run_until([&] { return bench.port_idle(); }, 1e-6);
    bool locked = wait_lock(bench, relock_limit_s, taken);
    verdict.figure(format("disabled with enables low and no loss_of_lock, relock %.2f us after enable (limit %g)",
                          microseconds(taken), microseconds(relock_limit_s)));
    verdict.judge(locked, "no relock");
    if (locked)
        judge_output(bench, word, verdict);
    return verdict;
}

// The ring stopped at each of the 8 tc cycles of the heartbeat's period, and from 0 to 3.5 ns after that cycle's
// divided rise in steps of 0.5 ns, at an integer and a fractional word. The stop lands on the first edge of the
// bench at or after its time.
Verdict tc_stall(const Parameters& p) {
    Verdict verdict;
    double taken = 0, slowest = 0;
    long earliest = 1000000L, latest = 0;
    bool restored = true;
    int stops = 0;
    for (double ratio : {21.0, 23.37}) {
        Bench bench(p);
        Word word = Word::of(ratio);
        const Outputs& out = bench.out;
        bench.start(word);
        verdict.judge(wait_lock(bench, relock_limit_s, taken), "no first lock at N = " + word.text());

        for (int phase = 0; phase < 8; ++phase)
            for (int step = 0; step < 8; ++step) {
                bench.run_for(1e-6);
                while (bench.step().clock != Clock::divided_rise || bench.divided_cycles % 8 != phase)
                    ;
                bench.run_for(step * 0.5e-9);
                bench.silence = true;
                long from = bench.reference_cycles;
                bool lost = bench.run_until([&] { return out.loss_of_lock; }, 4e-6);
                long cycles = bench.reference_cycles - from;
                earliest = std::min(earliest, lost ? cycles : 1000000L);
                latest = std::max(latest, lost ? cycles : 1000000L);
                ++stops;
                verdict.judge(!out.lock, "lock still high with loss_of_lock");
                bench.run_cycles(4);
                restored = restored && start_state(out) && out.loss_of_lock;

                bench.run_for(2e-6);
                bench.silence = false;
                bool locked = wait_lock(bench, relock_limit_s, taken);
                slowest = std::max(slowest, locked ? taken : relock_limit_s);
                verdict.judge(locked && !out.loss_of_lock,
                              format("no relock, or loss_of_lock still high, after stop %d at N = %s",
                                     8 * phase + step, word.text().c_str()));
            }
        if (out.lock && ratio == 21.0)
            judge_output(bench, word, verdict);
    }
    verdict.figures = format("loss_of_lock %ld to %ld reference cycles after the ring stopped (limit %ld), relock at "
                             "most %.2f us after it restarted, over %d stops at N = 21 and 23.37",
                             earliest, latest, stall_limit_cycles, microseconds(slowest), stops) +
                      (verdict.figures.empty() ? "" : ", " + verdict.figures);
    verdict.judge(latest <= stall_limit_cycles, "loss_of_lock late");
    verdict.judge(restored, "a stall did not restore the start state");
    return verdict;
}

// a ring too fast for 19.0 at band 0, so calibration can't succeed
Verdict calibration_failure(const Parameters& p) {
    Verdict verdict;
    Word word{19, 0};
    double factor = 1.03 * word.ratio() * reference_hz / band_bottom_hz(p, 0);
    Parameters fast = scaled_ring(p, factor);
    Bench bench(fast);
    const Outputs& out = bench.out;
    bench.start(word);

    bool failed = bench.run_until([&] { return out.cal_fail; }, relock_limit_s);
    double time = bench.loop.time() - bench.enabled_at;
    verdict.judge(failed && !out.lock && out.band == 0, "no cal_fail at band 0");
    bench.run_for(2e-6);
    double vctrl = bench.loop.vctrl(), vpre = fast.filter.vpre_v;
    bool relocked = bench.run_until([&] { return out.lock || !out.cal_fail || !out.preset; }, 10e-6);
    verdict.figure(format("band 0 at its lowest %.3f GHz, cal_fail %.2f us after enable at band %d, vctrl %.4f V "
                          "2 us later (vpre %.3f, limit %g mV)",
                          factor * band_bottom_hz(p, 0) / 1e9, microseconds(time), out.band, vctrl, vpre,
                          preset_limit_v * 1e3));
    verdict.judge(std::abs(vctrl - vpre) <= preset_limit_v, "the preset does not hold vctrl");
    verdict.judge(!relocked && out.hold, "the loop did not stay open with cal_fail for 10 us");
    return verdict;
}

// a ring whose band 15 reaches 6.4 GHz at the pump's upper limit
Verdict band_top(const Parameters& p, double share, bool reachable) {
    Verdict verdict;
    double reach = 6.4e9, factor = reach / band_top_hz(p, 15);
    Parameters slow = scaled_ring(p, factor);
    Word word = Word::of(reach * share / reference_hz);
    Bench bench(slow);
    const Outputs& out = bench.out;
    bench.start(word);

    if (reachable) {
        double taken = 0;
        bool locked = wait_lock(bench, relock_limit_s, taken);
        verdict.figure(format("N = %s, %+.1f %% from the reach, lock %.2f us after enable at band %d",
                              word.text().c_str(), (share - 1) * 100, microseconds(taken), out.band));
        verdict.judge(locked && out.band == 15 && !out.cal_fail, "no lock at band 15");
        if (locked)
            judge_output(bench, word, verdict);
        return verdict;
    }

    bool rose = false;
    bool failed = bench.run_until(
        [&] {
            rose = rose || out.lock;
            return out.cal_fail;
        },
        60e-6);
    double time = bench.loop.time() - bench.enabled_at;
    bench.run_for(5e-6);
    verdict.figure(format("N = %s, %+.1f %% from the reach, cal_fail %.2f us after enable at band %d%s, lock %d "
                          "and cal_fail %d 5 us later",
                          word.text().c_str(), (share - 1) * 100, microseconds(time), out.band,
                          rose ? " after lock had risen" : "", out.lock, out.cal_fail));
    verdict.judge(failed && out.cal_fail && !out.lock && out.band == 15 && out.preset,
                  "does not end with cal_fail at band 15 and lock low");
    return verdict;
}

// Bursts of random writes to every address, each ended by a word on consecutive cycles and two commits on
// consecutive cycles, the second changing the spread bit. The divided domain's word is compared with the
// registers once the port has been quiet for 1 us.
Verdict register_burst(const Parameters& p, bool locked) {
    Verdict verdict;
    Bench bench(p);
    const Outputs& out = bench.out;
    Word home = Word::of(22.0), last = locked ? Word::of(23.7) : Word::of(21.3);
    std::mt19937 engine(locked ? 2 : 1);
    const int bursts = 10, writes = 60;
    int total = 0, commits = 0, mismatched = 0, unsettled = 0;
    std::string first_miss;
    double taken = 0;
    bench.start(home);

    for (int burst = 0; burst < bursts; ++burst) {
        if (locked) {
            if (burst > 0)
                bench.commit(home);
            if (!wait_lock(bench, relock_limit_s, taken))
                ++unsettled;
        } else {
            if (burst > 0) {
                bench.write(ctrl_register, 0);
                bench.pause(4);
                bench.commit(home);
            }
            bench.run_until([&] { return bench.port_idle(); }, 1e-6);
            bench.run_for(2.5e-6);
            if (!out.preset || out.lock)
                ++unsettled;
        }

        for (int i = 0; i < writes; ++i) {
            int address = engine() % 8, value = engine() & 0xffff;
            if (address == ctrl_register) {
                value |= enable_bit;
                commits += (value & commit_bit) != 0;
            }
            bench.write(address, value);
            bench.pause(engine() % 8);
        }
        bool final = burst == bursts - 1;
        Word word = final ? last : Word{19 + static_cast<int>(engine() % 7), static_cast<std::uint32_t>(engine() & 0xffffff)};
        int control = final ? 0 : static_cast<int>(engine() & (spread_bit | override_bit));
        bench.write(nint_register, word.nint);
        bench.write(frac_low_register, word.frac & 0xffff);
        bench.write(frac_high_register, word.frac >> 16);
        bench.write(ctrl_register, enable_bit | (control ^ spread_bit) | commit_bit);
        bench.write(ctrl_register, enable_bit | control | commit_bit);
        commits += 2;
        total += writes + 5;
        bench.run_until([&] { return bench.port_idle(); }, 20e-6);
        bench.run_for(1e-6);

        Snapshot expected = bench.registers.snapshot(), held = bench.logic.word();
        if (expected.differences(held)) {
            ++mismatched;
            if (first_miss.empty())
                first_miss = format("after burst %d the divided domain holds ", burst) + held.text() +
                             ", the registers " + expected.text();
        }
    }
    verdict.figure(format("%d bursts, %d writes with %d commits %s, the divided domain's word differs from the "
                          "registers after %d",
                          bursts, total, commits, locked ? "from lock" : "during search", mismatched));
    verdict.judge(mismatched == 0, first_miss);
    verdict.judge(unsettled == 0, format("%d bursts did not start %s", unsettled, locked ? "in lock" : "in search"));

    bool relocked = wait_lock(bench, relock_limit_s, taken);
    verdict.judge(relocked, "no lock at the final word");
    if (relocked)
        judge_output(bench, last, verdict);
    return verdict;
}

// mean ratio of every window of 64 reference cycles against the triangle, over its last two periods
Verdict spread(const Parameters& p, const Word& word) {
    Verdict verdict;
    Bench bench(p);
    const Outputs& out = bench.out;
    const int depth = 5000, rate = 3968;
    double taken = 0;
    bench.start(word, spread_bit, depth, rate);
    bool locked = wait_lock(bench, relock_limit_s, taken);
    verdict.judge(locked, "no lock");
    if (!locked)
        return verdict;
    bench.run_for(2e-6);

    double period = 2.0 * rate * reference_period;
    std::vector<double> starts, ratios;
    double last = -1, last_time = 0;
    bool held = true;
    double stop = bench.loop.time() + 2.25 * period;
    while (bench.loop.time() < stop) {
        if (bench.step().clock != Clock::reference_rise)
            continue;
        held = held && out.lock;
        if (bench.reference_cycles % window)
            continue;
        if (last >= 0) {
            starts.push_back(last_time);
            ratios.push_back((bench.loop.cycles() - last) / window);
        }
        last = bench.loop.cycles();
        last_time = bench.loop.time();
    }
    std::size_t first = ratios.size() - static_cast<std::size_t>(2 * period / (window * reference_period));
    starts.erase(starts.begin(), starts.begin() + first);
    ratios.erase(ratios.begin(), ratios.begin() + first);
    ilona::Profile profile =
        ilona::triangle_profile(starts, ratios, window * reference_period, period, word.ratio(), depth * 1e-6);

    verdict.figure(format("window means off the triangle by %.2f %% of the depth (limit %g), span %.0f ppm, N before "
                          "its clamp %d to %d",
                          profile.error_pct, profile_limit_pct, profile.depth_ppm, bench.low_ratio, bench.high_ratio));
    verdict.judge(profile.error_pct <= profile_limit_pct, "window means off the triangle");
    verdict.judge(bench.low_ratio >= 16 && bench.high_ratio <= 29, "N outside 16 to 29");
    verdict.judge(held, "lock fell under spread");
    return verdict;
}

Verdict band_override(const Parameters& p) {
    Verdict verdict;
    Bench bench(p);
    const Outputs& out = bench.out;
    Word word = Word::of(22.0);
    int band = ilona::nearest_band(p, word.ratio() * reference_hz);
    long others = 0;
    bench.on_divided = [&](int) { others += out.band != band && out.band != 8; };
    bench.start(word, override_bit, 0, 4000, band);

    double taken = 0;
    bool locked = wait_lock(bench, relock_limit_s, taken);
    double time = bench.loop.time() - bench.enabled_at;
    verdict.figure(format("override band %d, lock %.2f us after enable at band %d, %ld divided cycles at another band",
                          band, microseconds(time), out.band, others));
    verdict.judge(locked && out.band == band && others == 0, "no lock at the override band alone");
    if (locked)
        judge_output(bench, word, verdict);
    verdict.judge(others == 0, "a band other than the override was tried");
    return verdict;
}

// the highest band that tops out 3 % short of the word
Verdict band_override_out_of_reach(const Parameters& p) {
    Verdict verdict;
    Bench bench(p);
    const Outputs& out = bench.out;
    Word word = Word::of(22.0);
    double target = word.ratio() * reference_hz;
    int band = -1;
    for (int trial = 0; trial < 16; ++trial)
        if (band_top_hz(p, trial) < 0.97 * target)
            band = trial;
    verdict.judge(band >= 0, "no band tops out below the word");
    if (band < 0)
        return verdict;

    bench.start(word, override_bit, 0, 4000, band);
    bool failed = bench.run_until([&] { return out.cal_fail; }, relock_limit_s);
    double time = bench.loop.time() - bench.enabled_at;
    bench.run_for(2e-6);
    verdict.figure(format("override band %d tops out at %.3f GHz, cal_fail %.2f us after enable at band %d, lock %d",
                          band, band_top_hz(p, band) / 1e9, microseconds(time), out.band, out.lock));
    verdict.judge(failed && out.cal_fail && !out.lock && out.band == band && out.preset,
                  "does not end with cal_fail at the override band");
    return verdict;
}

// locked at 20.0, a commit of 22.0 must drop lock, search again and relock; a commanded search is no loss
Verdict commit_away(const Parameters& p) {
    Verdict verdict;
    Bench bench(p);
    const Outputs& out = bench.out;
    Word from = Word::of(20.0), to = Word::of(22.0);
    double taken = 0;
    bench.start(from);
    verdict.judge(wait_lock(bench, relock_limit_s, taken), "no first lock");
    bench.run_for(2e-6);
    int band = out.band;

    bench.commit(to);
    bench.run_until([&] { return bench.port_idle(); }, 1e-6);
    double committed = bench.loop.time();
    bool dropped = bench.run_until([&] { return !out.lock; }, 10e-6);
    if (!dropped) {
        verdict.figure(format("lock held for 10 us after the commit at band %d with vctrl %.3f V", out.band,
                              bench.loop.vctrl()));
        verdict.judge(false, "lock did not drop");
        return verdict;
    }

    double fell = bench.loop.time() - committed;
    bool flagged = out.loss_of_lock;
    bool searched = bench.run_until([&] { return out.preset; }, 10e-6);
    bool locked = wait_lock(bench, relock_limit_s, taken);
    double relock = bench.loop.time() - committed;
    verdict.figure(format("lock fell %.2f us after the commit%s, %s, relock %.2f us after the commit at band %d "
                          "(was %d)",
                          microseconds(fell), flagged ? " with loss_of_lock" : " without loss_of_lock",
                          searched ? "searched again" : "no new search", microseconds(relock), out.band, band));
    verdict.judge(searched, "no new search");
    verdict.judge(locked && !out.loss_of_lock && !out.cal_fail, "no relock");
    if (locked)
        judge_output(bench, to, verdict);
    return verdict;
}

// the same with a ring whose band can't follow the commit
Verdict commit_beyond_band(const Parameters& p) {
    Parameters narrow = narrowed_ring(p, 0.06);
    Verdict verdict = commit_away(narrow);
    verdict.figures = "bands reach 6 % above vpre, " + verdict.figures;
    return verdict;
}

// commit 20.0, lock, clear and set enable without a commit
Verdict restart(const Parameters& p) {
    Verdict verdict;
    Bench bench(p);
    Word word = Word::of(20.0);
    double taken = 0;
    bench.start(word);
    verdict.judge(wait_lock(bench, relock_limit_s, taken), "no first lock");
    bench.run_for(2e-6);

    bench.write(ctrl_register, 0);
    bench.run_for(2e-6);
    bench.write(ctrl_register, enable_bit);
    bench.run_until([&] { return bench.port_idle(); }, 1e-6);
    bool locked = wait_lock(bench, relock_limit_s, taken);
    verdict.figure(format("relock %.2f us after enable", microseconds(taken)));
    verdict.judge(locked, "no relock");
    if (locked)
        judge_output(bench, word, verdict);
    return verdict;
}

// The reference stopped for 10 us while locked, at 8 points of its window of 64 cycles. The tc domain must drop
// lock and raise loss_of_lock on its own clock, hold them while the reference is missing, and relock after it.
Verdict ref_stall(const Parameters& p) {
    Verdict verdict;
    Bench bench(p);
    Word word = Word::of(23.3);
    const Outputs& out = bench.out;
    double taken = 0, slowest = 0;
    long earliest = 1000000, latest = 0;
    bool held = true, searched = true;
    bench.start(word);
    verdict.judge(wait_lock(bench, relock_limit_s, taken), "no first lock");

    for (int point = 0; point < 8; ++point) {
        bench.run_for(2e-6);
        while (bench.step().clock != Clock::reference_rise || bench.reference_cycles % window != point * 8)
            ;
        // the quarter-period knots of a phase record keep the model's steps short while no reference edge comes
        bench.loop.record_phase(reference_stop_s + 1e-6);
        bench.loop.delay_reference(reference_stop_s);
        double stopped = bench.loop.time();
        long from = bench.divided_cycles, references = bench.reference_cycles;
        bool flagged = bench.run_until([&] { return out.loss_of_lock; }, reference_stop_s - 1e-6);
        long cycles = flagged ? bench.divided_cycles - from : 1000000L;
        earliest = std::min(earliest, cycles);
        latest = std::max(latest, cycles);
        verdict.judge(!out.lock, format("lock still high with loss_of_lock after stop %d", point));

        // nothing may relock while the reference is missing
        bench.run_until(
            [&] {
                held = held && out.loss_of_lock && !out.lock;
                return bench.reference_cycles != references;
            },
            2 * reference_stop_s);
        verdict.judge(bench.loop.time() - stopped >= reference_stop_s - reference_period,
                      "the reference came back early");
        bool preset = bench.run_until([&] { return out.preset; }, 20 * reference_period);
        searched = searched && preset;
        bool locked = wait_lock(bench, relock_limit_s, taken);
        slowest = std::max(slowest, locked ? taken : relock_limit_s);
        verdict.judge(locked && !out.loss_of_lock, format("no relock, or loss_of_lock still high, after stop %d", point));
    }
    verdict.figure(format("loss_of_lock %ld to %ld tc cycles after the last reference edge (limit %ld), held "
                          "through every stop of %.0f us, relock at most %.2f us after the reference returned, over 8 "
                          "stops",
                          earliest, latest, reference_stop_limit_cycles, microseconds(reference_stop_s),
                          microseconds(slowest)));
    verdict.judge(latest <= reference_stop_limit_cycles, "loss_of_lock late");
    verdict.judge(held, "lock rose or loss_of_lock fell while the reference was missing");
    verdict.judge(searched, "preset not asserted after the reference returned");
    if (out.lock)
        judge_output(bench, word, verdict);
    return verdict;
}

// Every commit with the registers it commits, and every snapshot that reaches the divided domain. A snapshot must
// be the word of a commit later than the last one delivered, written before it arrives, and the last commit must
// arrive. A commit replaced by a later one before its transfer starts is not sent.
struct Delivery {
    struct Entry {
        double time;
        Snapshot word;
    };
    std::vector<Entry> commits, transfers;

    void attach(Bench& bench) {
        bench.on_commit = [this, &bench](const Snapshot& word) { commits.push_back({bench.loop.time(), word}); };
        bench.on_transfer = [this, &bench](const Snapshot& word) { transfers.push_back({bench.loop.time(), word}); };
    }

    void judge(Verdict& verdict, const std::string& label) const {
        int unmatched = 0, early = 0;
        std::size_t next = 0;
        std::string first;
        for (const Entry& transfer : transfers) {
            std::size_t match = next;
            while (match < commits.size() && commits[match].word.differences(transfer.word))
                ++match;
            if (match == commits.size()) {
                ++unmatched;
                if (first.empty())
                    first = "the divided domain took " + transfer.word.text() + ", which no later commit holds";
                continue;
            }
            if (commits[match].time > transfer.time) {
                ++early;
                if (first.empty())
                    first = "the divided domain took " + transfer.word.text() + " before its commit";
            }
            next = match + 1;
        }
        bool last = next == commits.size();
        verdict.figure(format("%s: %zu commits, %zu transfers, %zu commits replaced before their transfer, %d words "
                              "that no commit holds or out of order, %d before their commit",
                              label.c_str(), commits.size(), transfers.size(),
                              commits.size() - (transfers.size() - unmatched), unmatched, early));
        verdict.judge(unmatched == 0 && early == 0, first);
        verdict.judge(last, label + ": the last commit did not arrive");
    }
};

// locked at NINT 22 with a fraction, FRAC_LO of a new word, a commit, FRAC_HI and a commit: the first commit must
// send the old whole word and the second the new one
Verdict commit_between_halves(const Parameters& p) {
    Verdict verdict;
    Bench bench(p);
    const Outputs& out = bench.out;
    Word from{22, 0x123456}, to{22, 0x78abcd};
    double taken = 0;
    Delivery delivery;
    delivery.attach(bench);
    bench.start(from);
    verdict.judge(wait_lock(bench, relock_limit_s, taken), "no first lock");
    bench.run_for(1e-6);

    bench.write(frac_low_register, to.frac & 0xffff);
    bench.write(ctrl_register, enable_bit | commit_bit);
    bench.pause(100);
    bench.write(frac_high_register, to.frac >> 16);
    bench.write(ctrl_register, enable_bit | commit_bit);
    bench.run_until([&] { return bench.port_idle(); }, 1e-6);
    bench.run_for(1e-6);
    delivery.judge(verdict, "commit between the halves");
    bool first_old = delivery.transfers.size() >= 3 && !delivery.transfers[1].word.differences(delivery.commits[0].word);
    verdict.judge(first_old, "the commit between the halves did not send the old whole word");

    bool locked = wait_lock(bench, relock_limit_s, taken);
    verdict.judge(locked && !out.loss_of_lock, "no relock at the new word");
    if (locked)
        judge_output(bench, to, verdict);
    return verdict;
}

// Four words at each of 36 spacings, each word written as FRAC_LO, FRAC_HI after 0 to 30 idle reference cycles and
// a commit after 0 to 40 more, with 3 idle cycles before the next word, from lock at NINT 22. Every word has its
// own halves, so a torn word matches no commit.
Verdict word_spacing(const Parameters& p) {
    Verdict verdict;
    Bench bench(p);
    const int halves[] = {0, 3, 7, 12, 20, 30}, commits[] = {0, 5, 11, 17, 25, 40};
    const int words = 4;
    Word last{22, 0};
    double taken = 0;
    Delivery delivery;
    delivery.attach(bench);
    bench.start(Word::of(22.25));
    verdict.judge(wait_lock(bench, relock_limit_s, taken), "no first lock");

    int index = 0;
    for (int between : halves) {
        for (int before : commits) {
            for (int k = 0; k < words; ++k, ++index) {
                last.frac = static_cast<std::uint32_t>(((0x21 + 5 * index) & 0xff) << 16 |
                                                       ((0x0400 + 0x0123 * index) & 0xffff));
                bench.write(frac_low_register, last.frac & 0xffff);
                bench.pause(between);
                bench.write(frac_high_register, last.frac >> 16);
                bench.pause(before);
                bench.write(ctrl_register, enable_bit | commit_bit);
                bench.pause(3);
            }
            bench.run_until([&] { return bench.port_idle(); }, 20e-6);
            bench.run_for(0.5e-6);
        }
    }
    delivery.judge(verdict, format("36 spacings of %d words", words));
    Snapshot held = bench.logic.word();
    verdict.judge(!held.differences(bench.registers.snapshot()), "the divided domain does not hold the last commit");

    bool locked = wait_lock(bench, relock_limit_s, taken);
    verdict.judge(locked, "no lock at the last word");
    if (locked)
        judge_output(bench, last, verdict);
    return verdict;
}

// the triangle's step in units of 2^-24 of the ratio, as the spread register's word moves by it
std::uint32_t word_step(std::uint32_t step) { return (step + 4095) >> 12; }

// Locked at an integer word with 5000 ppm of spread, the spread stopped by a commit, at two points of the
// triangle, once with the spread bit cleared and once with a depth of 0. The stop waits for the next top crossing,
// so each run goes on until the spread register holds the word again and 2 us beyond. The phase step is the sum of
// N less the word the spread register asked for four tc edges earlier, from lock to the end of the run, in VCO
// cycles.
Verdict spread_stop(const Parameters& p, const Word& word) {
    Verdict verdict;
    const int depth = 5000, rate = 4000;
    const double stop_limit_s = 40e-6;
    const std::uint32_t whole = word.value();
    double worst = 0, before_ps = 0, after_ps = 0, earliest = stop_limit_s, latest = 0;
    std::uint32_t steepest = 0, slope = 0;
    int tops = 0;
    for (int stop = 0; stop < 4; ++stop) {
        Bench bench(p);
        const Outputs& out = bench.out;
        std::deque<double> asked;
        double phase = 0, running = 0, detector_ps = 0;
        bool counting = false, held = true;
        bench.on_divided = [&](int ratio) {
            asked.push_back(bench.logic.spread_ratio());
            if (asked.size() > 5)
                asked.pop_front();
            if (counting && asked.size() == 5)
                phase += ratio - asked.front();
        };
        bench.loop.on_comparison = [&](const ilona::Comparison& comparison) {
            detector_ps = std::max(detector_ps, std::abs(comparison.error()) * 1e12);
        };
        bench.start(word, spread_bit, depth, rate);
        double taken = 0;
        bool locked = wait_lock(bench, relock_limit_s, taken);
        verdict.judge(locked, "no lock");
        if (!locked)
            return verdict;
        slope = word_step(bench.logic.word().step);
        counting = true;
        bench.run_for(stop < 2 ? 3e-6 : 9.5e-6);
        running = phase;
        detector_ps = 0;
        bench.run_for(2e-6);
        before_ps = std::max(before_ps, detector_ps);

        if (stop % 2)
            bench.commit(word, spread_bit, 0, rate);
        else
            bench.commit(word, 0, depth, rate);
        bench.run_until(
            [&] {
                held = held && out.lock;
                return bench.port_idle();
            },
            1e-6);

        // the word must climb back to the top by the triangle's own steps and stay there
        double committed = bench.loop.time(), end = committed + stop_limit_s, stopped = -1;
        std::vector<std::uint32_t> words;
        bool arrived = false, top = false, still = true;
        while (bench.loop.time() < end && stopped < 0) {
            if (bench.step().clock != Clock::divided_rise)
                continue;
            held = held && out.lock;
            words.push_back(bench.logic.spread_word());
            Snapshot settings = bench.logic.word();
            arrived = arrived || !settings.spread || settings.step == 0;
            if (arrived && words.back() == whole) {
                stopped = bench.loop.time() - committed;
                std::size_t n = words.size();
                top = n >= 3 && words[n - 2] < whole && words[n - 3] < words[n - 2];
            }
        }
        detector_ps = 0;
        double after = bench.loop.time() + 2e-6;
        while (stopped >= 0 && bench.loop.time() < after) {
            if (bench.step().clock != Clock::divided_rise)
                continue;
            held = held && out.lock;
            words.push_back(bench.logic.spread_word());
            still = still && words.back() == whole && bench.logic.spread_offset() == 0;
        }
        after_ps = std::max(after_ps, detector_ps);
        std::uint32_t largest = largest_step(words);
        steepest = std::max(steepest, largest);
        if (stopped >= 0) {
            earliest = std::min(earliest, stopped);
            latest = std::max(latest, stopped);
        }
        if (std::abs(phase) > std::abs(worst))
            worst = phase;
        verdict.judge(stopped >= 0, format("the spread word did not return to the word within %.0f us of stop %d",
                                           microseconds(stop_limit_s), stop));
        tops += top && largest <= slope;
        verdict.judge(top && largest <= slope, format("stop %d did not end at a top crossing of the triangle", stop));
        verdict.judge(still, format("the spread word or its offset moved after stop %d", stop));
        verdict.judge(std::abs(phase) < phase_step_limit,
                      format("phase step %+.3f VCO cycles at stop %d (running error %+.3f before it)", phase, stop,
                             running));
        verdict.judge(held, format("lock fell at stop %d", stop));
        verdict.judge(bench.out.ratio == word.nint, "N not back at the word after the stop");
    }
    verdict.figure(format("stops %.2f to %.2f us after their commits (limit %.0f), %d of 4 at a top crossing, largest "
                          "word change %u LSB a tc cycle (one step %u), worst phase step %+.3f VCO cycles over 4 stops "
                          "(limit %g), detector error at most %.1f ps in the 2 us before a commit and %.1f ps in the "
                          "2 us after the stop",
                          microseconds(earliest), microseconds(latest), microseconds(stop_limit_s), tops, steepest,
                          slope, worst, phase_step_limit, before_ps, after_ps));
    return verdict;
}

// Band overrides that can't reach their word by 0.5 to 1.6 %: band 15 on a ring whose band 15 tops out at 6.2 GHz,
// and band 0 on a ring whose band 0 bottoms out at 5.0 GHz. Lock must never rise.
Verdict override_near_reach(const Parameters& p) {
    Verdict verdict;
    int raised = 0, failed = 0, runs = 0;
    std::string raised_at;
    for (double share : {0.005, 0.008, 0.011, 0.016}) {
        for (int band : {15, 0}) {
            double factor = band == 15 ? 6.2e9 / band_top_hz(p, 15) : 5.0e9 / band_bottom_hz(p, 0);
            Parameters scaled = scaled_ring(p, factor);
            double reach = band == 15 ? band_top_hz(scaled, 15) : band_bottom_hz(scaled, 0);
            Word word = Word::of(reach * (band == 15 ? 1 + share : 1 - share) / reference_hz);
            Bench bench(scaled);
            const Outputs& out = bench.out;
            bool rose = false;
            bench.start(word, override_bit, 0, 4000, band);
            bool ended = bench.run_until(
                [&] {
                    rose = rose || out.lock;
                    return out.cal_fail;
                },
                relock_limit_s);
            bench.run_until(
                [&] {
                    rose = rose || out.lock;
                    return false;
                },
                5e-6);
            ++runs;
            failed += ended && out.cal_fail && out.band == band;
            if (rose) {
                ++raised;
                raised_at += format("%s band %d %.1f %% ", raised_at.empty() ? "" : ",", band, share * 100);
            }
        }
    }
    verdict.figure(format("%d overrides 0.5 to 1.6 %% beyond band 15 and below band 0, lock raised in %d, cal_fail "
                          "at the override band in %d",
                          runs, raised, failed));
    verdict.judge(raised == 0, "lock rose at" + raised_at);
    verdict.judge(failed == runs, "an override did not end with cal_fail");
    return verdict;
}

// Band overrides 0.02 to 2 % beyond the reach of their band, band 15 above and band 0 below, each at an integer and
// a fractional word. The ring is scaled so that the band's frequency at the pump's limit of vctrl lies exactly that
// share from the word. The count rule alone passes an error of 0.1 %, so the clean run must hold lock off. From the
// window's resolution up lock must never rise, and the longest run that the phase window allowed while the loop was
// closed is printed against the run of 512. Below it a lock can rise, and it must fall with loss_of_lock within one
// pass of the phase across the window. The shares from 0.02 to 0.08 % start at 16 phases of the reference against
// the divided domain's reset, one reference cycle apart.
Verdict override_beyond_reach(const Parameters& p) {
    Verdict verdict;
    const double shares[] = {0.0002, 0.0003, 0.0005, 0.0006, 0.0008, 0.001, 0.002, 0.003, 0.005, 0.01, 0.02};
    const double resolution = 0.0005;
    const double phased_below = 0.001;
    const int phases = 16;
    struct Setting {
        int band;
        Word word;
    };
    const Setting settings[] = {{15, Word{25, 0}}, {15, Word::of(24.6)}, {0, Word{20, 0}}, {0, Word::of(20.3)}};
    const long run = 512;
    int raised = 0, failed = 0, runs = 0, false_locks = 0, unflagged = 0, overlong = 0;
    long longest = 0;
    double least = 1e9, most = -1e9, longest_lock = 0, longest_share = 0, lowest_clean = 1;
    std::string raised_at, overlong_at;
    for (const Setting& setting : settings) {
        std::string runs_text;
        for (double share : shares) {
            double target = setting.word.ratio() * reference_hz;
            double reach = setting.band == 15 ? target / (1 + share) : target / (1 - share);
            double edge = setting.band == 15 ? band_top_hz(p, 15) : band_bottom_hz(p, 0);
            Parameters scaled = scaled_ring(p, reach / edge);

            // the whole window at the word, with the wider late side of B other than zero
            double width = 9 / target + p.window.up_s - p.window.down_s;
            long share_clean = 0;
            int share_raised = 0;
            for (int phase = 0; phase < (share < phased_below ? phases : 1); ++phase) {
                Bench bench(scaled);
                const Outputs& out = bench.out;
                std::vector<bool> flags;
                std::deque<double> counted;
                bool rose = false, locked = false;
                double rose_at = 0, lasted = 0;
                bench.start(setting.word, override_bit, 0, 4000, setting.band, phase);
                auto watch = [&] {
                    if (out.lock && !locked) {
                        rose = true;
                        rose_at = bench.loop.time();
                    } else if (!out.lock && locked) {
                        lasted = std::max(lasted, bench.loop.time() - rose_at);
                        unflagged += !out.loss_of_lock;
                    }
                    locked = out.lock;
                    if (bench.edge.clock == Clock::divided_rise && bench.closed_before)
                        flags.push_back(bench.edge.outside);
                    if (bench.edge.clock == Clock::reference_rise && !out.cal_fail) {
                        counted.push_back(bench.loop.cycles());
                        if (counted.size() > 8 * window + 1)
                            counted.pop_front();
                    }
                };
                bool ended = bench.watch_until(
                    [&] {
                        watch();
                        return out.cal_fail;
                    },
                    relock_limit_s);
                bench.watch_until(
                    [&] {
                        watch();
                        return false;
                    },
                    5e-6);
                ++runs;
                failed += ended && out.cal_fail && out.band == setting.band;

                // the error that the loop kept over the last 512 reference cycles before cal_fail
                double error = (counted.back() - counted.front()) / (counted.size() - 1) / setting.word.ratio() - 1;
                error *= setting.band == 15 ? -1 : 1;
                least = std::min(least, error / share);
                most = std::max(most, error / share);
                long clean = longest_clean_run(flags);
                share_clean = std::max(share_clean, clean);
                if (share >= resolution)
                    longest = std::max(longest, clean);
                if (!rose)
                    continue;

                // a lock still high at the end lasted to the end
                if (locked)
                    lasted = bench.loop.time() - rose_at;
                ++share_raised;
                double pass = width / std::abs(error);
                if (share >= resolution) {
                    ++raised;
                    raised_at += format("%s band %d N = %s %.2f %% phase %d", raised_at.empty() ? "" : ",",
                                        setting.band, setting.word.text().c_str(), share * 100, phase);
                } else {
                    ++false_locks;
                    if (lasted > longest_lock) {
                        longest_lock = lasted;
                        longest_share = lasted / pass;
                    }
                }
                if (locked || lasted > pass) {
                    ++overlong;
                    overlong_at += format("%s band %d N = %s %.2f %% phase %d (%.2f us, pass %.2f us)",
                                          overlong_at.empty() ? "" : ",", setting.band, setting.word.text().c_str(),
                                          share * 100, phase, microseconds(lasted), microseconds(pass));
                }
            }
            if (share_raised == 0)
                lowest_clean = std::min(lowest_clean, share);
            runs_text += format("%s%ld%s", runs_text.empty() ? "" : " ", share_clean,
                                share_raised ? format(" (lock in %d)", share_raised).c_str() : "");
        }
        verdict.figure(format("band %d %s N = %s: %s", setting.band, setting.band == 15 ? "below" : "above",
                              setting.word.text().c_str(), runs_text.c_str()));
    }
    verdict.figures = format("longest clean runs at 0.02, 0.03, 0.05, 0.06, 0.08 (each of 16 reference phases), 0.1, "
                             "0.2, 0.3, 0.5, 1 and 2 %% beyond the reach (lock needs %ld), ",
                             run) +
                      verdict.figures +
                      format(", error kept over the last 512 reference cycles before cal_fail %.2f to %.2f times "
                             "the distance, lock raised in %d of %d runs at or above the resolution of %.2f %%, "
                             "%d false locks below it, the longest %.2f us (%.2f of its pass), %d without "
                             "loss_of_lock, cal_fail at the override band in %d",
                             least, most, raised, runs, resolution * 100, false_locks, microseconds(longest_lock),
                             longest_share, unflagged, failed);
    verdict.judge(raised == 0, "lock rose at" + raised_at);
    verdict.judge(overlong == 0, "a lock outlasted its pass at" + overlong_at);
    verdict.judge(unflagged == 0, "lock fell without loss_of_lock");
    verdict.judge(failed == runs, "an override did not end with cal_fail at its band");
    verdict.judge(longest < run, "the phase window passed a run of 512 at or above the resolution");
    verdict.judge(least >= 0.9, "a loop came nearer its word than the set-up asks");
    return verdict;
}

// Lock raised on the window end where the sequencer times out, the 16th after the close. The pump is weakened in
// steps until lock comes within half a window of that window end, and from there the enable is also delayed one
// reference cycle at a time, which moves the window ends against the loop by about one tc edge a step. Lock on the
// window end or on the edge after it must be held with no cal_fail and no new search. A run that does not lock by
// then must open the loop on the edge after the window end, with cal_fail under override and a new search without
// it.
Verdict timeout_window(const Parameters& p, bool override) {
    Verdict verdict;
    const Word word{22, 0};
    const int band = 8, timeout_end = 16;
    const double first_scale = 0.1, scale_step = 0.002, last_scale = 0.03;
    const long hold_edges = 12 * window;
    int runs = 0, late_runs = 0, late_wrong = 0, held_runs = 0;
    long earliest = 0;
    bool on_end = false, after_end = false;
    std::string hits, misses;
    bool sweeping = false;
    for (int k = 0; !(on_end && after_end); ++k) {
        double scale = first_scale - k * scale_step;
        if (scale < last_scale - 1e-9)
            break;
        Parameters weak = scaled_pump(p, scale);
        for (int delay = 0; delay < (sweeping ? window : 1) && !(on_end && after_end); ++delay) {
            Bench bench(weak);
            const Outputs& out = bench.out;
            bench.start(word, override ? override_bit : 0, 0, 4000, band, delay);
            ++runs;

            long edges = 0, timeout_edge = -1, lock_edge = -1, opened_edge = -1, ends = 0, settled = 0;
            int closes = 0;
            bool held = true, failed = false;
            double end = bench.loop.time() + relock_limit_s;
            while (bench.loop.time() < end) {
                if (bench.step().clock != Clock::divided_rise)
                    continue;
                ++edges;
                bool closed = bench.logic.closed();
                if (!bench.closed_before && closed)
                    ++closes;
                if (closes == 1 && bench.closed_before && bench.window_ended && ++ends == timeout_end)
                    timeout_edge = edges;
                if (out.lock && lock_edge < 0)
                    lock_edge = edges;
                if (lock_edge < 0 && closes >= 1 && !closed && opened_edge < 0)
                    opened_edge = edges;
                if (lock_edge >= 0) {
                    held = held && out.lock && closed && !out.cal_fail && !out.preset;
                    ++settled;
                }
                failed = failed || out.cal_fail;
                bool early = lock_edge >= 0 && timeout_edge >= 0 && lock_edge < timeout_edge - 1;
                if (opened_edge >= 0 || early || (timeout_edge >= 0 && settled > hold_edges))
                    break;
            }

            // the enable is swept once lock comes within half a window of the timeout, or no longer before it
            if (delay == 0 && (lock_edge < 0 || lock_edge >= timeout_edge - window / 2))
                sweeping = true;

            if (lock_edge < 0) {
                // no lock in the first close: the timeout must have opened the loop on the edge after the window end
                ++late_runs;
                bool right = timeout_edge > 0 && opened_edge == timeout_edge + 1 && failed == override;
                late_wrong += !right;
                if (!right && misses.empty())
                    misses = format("pump at %.3f, enable delayed %d cycles: the loop opened %ld edges after the "
                                    "16th window end%s",
                                    scale, delay, opened_edge - timeout_edge, failed ? " with cal_fail" : "");
                continue;
            }
            if (timeout_edge < 0) {
                verdict.judge(false, format("pump at %.3f, enable delayed %d cycles: lock without a 16th window end",
                                            scale, delay));
                continue;
            }
            long offset = lock_edge - timeout_edge;
            earliest = std::min(earliest, offset);
            if (offset >= -1) {
                ++held_runs;
                verdict.judge(held, format("pump at %.3f, enable delayed %d cycles: lock %+ld edges from the 16th "
                                           "window end did not hold for 12 windows without cal_fail or a search",
                                           scale, delay, offset));
            }
            if ((offset == 0 && !on_end) || (offset == 1 && !after_end)) {
                hits += format("%spump at %.3f with the enable delayed %d reference cycles locks %+ld edges from "
                               "the 16th window end after the close, on edge %ld of the divided clock",
                               hits.empty() ? "" : "; ", scale, delay, offset, lock_edge);
                on_end = on_end || offset == 0;
                after_end = after_end || offset == 1;
            }
            verdict.judge(offset <= 1, format("pump at %.3f, enable delayed %d cycles: lock %+ld edges after the "
                                              "timeout's window end",
                                              scale, delay, offset));
        }
    }
    verdict.figure(hits.empty() ? "no run locked on the timeout's window" : hits);
    verdict.figure(format("%d runs from a pump at %.3f in steps of %.3f, lock from %ld edges before to 1 after the "
                          "window end, %d runs from 1 edge before held lock 12 windows, %d runs without lock opened "
                          "the loop on the edge after it%s",
                          runs, first_scale, scale_step, -earliest, held_runs, late_runs - late_wrong,
                          override ? " with cal_fail" : " for a new search"));
    verdict.judge(on_end && after_end, "the sweep found no lock on the timeout's window end and on the edge after it");
    verdict.judge(late_wrong == 0, misses);
    return verdict;
}

// Locked at 20.0 with 5000 ppm at a half-period of 4000, a commit of 1000 ppm (or of a half-period of 3788) whose
// snapshot lands at the bottom turn of the triangle. The old triangle must run on to its next top crossing, the new
// one start there with the offset at zero and swing its own depth at its own rate, and no word may move by more than
// one step of either triangle.
Verdict bottom_turn(const Parameters& p, bool rate_change) {
    Verdict verdict;
    const Word word{20, 0};
    const int depth = 5000, rate = 4000;
    const int new_depth = rate_change ? depth : 1000, new_rate = rate_change ? 3788 : rate;
    const std::uint32_t whole = word.value();
    // from the write of CTRL to the snapshot in the divided domain, in tc cycles of a locked loop
    const long latency = 40;
    const long arrival_limit = 4;

    Bench bench(p);
    const Outputs& out = bench.out;
    bench.start(word, spread_bit, depth, rate);
    double taken = 0;
    bool locked = wait_lock(bench, relock_limit_s, taken);
    verdict.judge(locked, "no lock");
    if (!locked)
        return verdict;
    bench.run_for(2e-6);
    Registers next = bench.registers;
    next.depth = new_depth;
    next.rate = new_rate;
    Snapshot before = bench.logic.word(), after = next.snapshot();

    // the registers first, and CTRL timed from a top crossing so that the snapshot lands at the bottom
    bench.write(depth_register, new_depth);
    bench.write(rate_register, new_rate);
    bool held = true;
    bool topped = bench.run_until(
        [&] { return bench.port_idle() && bench.edge.clock == Clock::divided_rise && bench.logic.spread_word() == whole; },
        4 * rate * reference_period);
    verdict.judge(topped, "no top crossing of the triangle");
    if (!topped)
        return verdict;
    long top_cycle = bench.divided_cycles;
    bench.run_until([&] { return bench.divided_cycles >= top_cycle + rate - latency; }, 2 * rate * reference_period);
    bench.write(ctrl_register, enable_bit | spread_bit | commit_bit);

    // every word and offset from here over the rest of the old triangle and two periods of the new one
    std::vector<std::uint32_t> words;
    std::vector<std::uint64_t> offsets;
    long arrived = -1, start = -1;
    long limit = 3L * rate + 4L * new_rate;
    while (static_cast<long>(words.size()) < limit) {
        if (bench.step().clock != Clock::divided_rise)
            continue;
        held = held && out.lock;
        if (bench.logic.transferred())
            arrived = static_cast<long>(words.size());
        words.push_back(bench.logic.spread_word());
        offsets.push_back(bench.logic.spread_offset());
    }

    // the old triangle's bottom, and the first top crossing after the snapshot
    long bottom = std::min_element(words.begin(), words.begin() + rate) - words.begin();
    std::vector<long> tops = top_crossings(words, whole);
    auto first_top = std::find_if(tops.begin(), tops.end(), [&](long top) { return top >= arrived; });
    if (first_top != tops.end())
        start = *first_top;
    verdict.judge(arrived >= 0, "the snapshot did not arrive");
    verdict.judge(start >= 0, "no top crossing after the snapshot");
    if (arrived < 0 || start < 0)
        return verdict;

    // the new triangle: its offset at zero where it starts, its swing and its period
    long stop = std::min(static_cast<long>(words.size()), start + 2L * new_rate + 1);
    std::uint32_t lowest = *std::min_element(words.begin() + start, words.begin() + stop);
    long next_top = first_top + 1 != tops.end() ? first_top[1] : -1;
    // the word trails the offset by two registers
    bool zero = start >= 2 && offsets[start - 2] == 0 && offsets[start - 1] == after.step;
    double swing_ppm = (whole - lowest) * 1e6 / whole;
    std::uint32_t old_slope = word_step(before.step), new_slope = word_step(after.step);
    std::uint32_t slope = std::max(old_slope, new_slope);
    std::uint32_t largest = largest_step(words);
    double old_bottom_ppm = (whole - *std::min_element(words.begin() + arrived, words.begin() + start)) * 1e6 / whole;

    verdict.figure(format("snapshot %+ld tc cycles from the bottom turn, new setting from the top crossing %ld cycles "
                          "after it, %s, largest word change %u LSB a tc cycle (one step %u "
                          "before and %u after)",
                          arrived - bottom, start - arrived,
                          zero ? "the offset at zero and then one new step" : "the offset not at zero", largest, old_slope, new_slope));
    verdict.figure(format("the old triangle swung %.0f ppm to its top, the new one %.0f ppm (set %d) with tops %ld tc "
                          "cycles apart (2 x %d)",
                          old_bottom_ppm, swing_ppm, new_depth, next_top - start, new_rate));
    verdict.judge(std::labs(arrived - bottom) <= arrival_limit, "the snapshot missed the bottom turn");
    verdict.judge(largest <= slope, "the word moved by more than one step of the triangle");
    verdict.judge(zero, "the new triangle did not start with the offset at zero");
    verdict.judge(std::abs(old_bottom_ppm - depth) * whole * 1e-6 <= old_slope,
                  "the old triangle did not run on at its own depth after the snapshot");
    verdict.judge(std::abs(swing_ppm - new_depth) * whole * 1e-6 <= new_slope, "the new triangle's swing is off");
    verdict.judge(std::labs(next_top - start - 2L * new_rate) <= 1, "the new triangle's period is off");
    verdict.judge(held, "lock fell");
    return verdict;
}

// SPREAD_RATE written below, at and above both ends of its range, at 23.5 with 1000 ppm. Each triangle period is
// counted in divided cycles from one top crossing to the next, over three periods of the slowest legal rate, and in
// lock the reference over that count is the modulation rate.
Verdict spread_rate_range(const Parameters& p) {
    Verdict verdict;
    const Word word = Word::of(23.5);
    const std::uint32_t whole = word.value();
    const int depth = 1000;
    const int values[] = {0, 3787, 3788, 4166, 4167, 9999, 0xffff};
    const double lowest_hz = 30e3, highest_hz = 33e3;
    std::string written, counts, rates;
    double slowest = reference_hz, fastest = 0, slowest_timed = reference_hz, fastest_timed = 0;
    for (int value : values) {
        written += format("%s%d", written.empty() ? "" : ", ", value);
        Bench bench(p);
        const Outputs& out = bench.out;
        bench.start(word, spread_bit, depth, value);
        double taken = 0;
        bool locked = wait_lock(bench, relock_limit_s, taken);
        verdict.judge(locked, format("no lock with SPREAD_RATE %d", value));
        if (!locked)
            continue;
        bench.run_for(2e-6);

        std::vector<std::uint32_t> words;
        std::vector<double> times;
        bool held = true;
        double end = bench.loop.time() + 3 / lowest_hz;
        while (bench.loop.time() < end) {
            if (bench.step().clock != Clock::divided_rise)
                continue;
            held = held && out.lock;
            words.push_back(bench.logic.spread_word());
            times.push_back(bench.loop.time());
        }
        std::vector<long> tops = top_crossings(words, whole);
        verdict.judge(tops.size() >= 2, format("SPREAD_RATE %d: no whole triangle period in %.0f us", value,
                                               microseconds(3 / lowest_hz)));
        verdict.judge(held, format("lock fell with SPREAD_RATE %d", value));
        bool inside = true, twice = true;
        for (std::size_t i = 1; i < tops.size(); ++i) {
            long cycles = tops[i] - tops[i - 1];
            double hz = reference_hz / cycles, timed_hz = 1 / (times[tops[i]] - times[tops[i - 1]]);
            slowest = std::min(slowest, hz);
            fastest = std::max(fastest, hz);
            slowest_timed = std::min(slowest_timed, timed_hz);
            fastest_timed = std::max(fastest_timed, timed_hz);
            inside = inside && hz >= lowest_hz && hz <= highest_hz;
            twice = twice && cycles == 2L * bench.registers.rate;
            if (i == 1) {
                counts += format("%s%ld", counts.empty() ? "" : ", ", cycles);
                rates += format("%s%.3f", rates.empty() ? "" : ", ", hz / 1e3);
            }
        }
        verdict.judge(inside, format("SPREAD_RATE %d: a triangle period outside %g to %g kHz", value, lowest_hz / 1e3,
                                     highest_hz / 1e3));
        verdict.judge(twice, format("SPREAD_RATE %d: a triangle period other than twice the %d held", value,
                                    bench.registers.rate));
    }
    verdict.figure(format("SPREAD_RATE %s: %s divided cycles a period, %s kHz at 250 MHz (limit %g to %g), %.3f to "
                          "%.3f kHz over every period, %.3f to %.3f kHz timed",
                          written.c_str(), counts.c_str(), rates.c_str(), lowest_hz / 1e3, highest_hz / 1e3, slowest / 1e3,
                          fastest / 1e3, slowest_timed / 1e3, fastest_timed / 1e3));
    return verdict;
}

// New words committed at a sweep of phases against the tc cycle, one at a time. During band search each word runs
// the ring at vpre in the band under test, well off the reference, so the commits fall at phases spread through
// the tc cycle. Every word has its own high 17 and low 12 bits, so a word that takes the
// high bits of one commit with the low bits of another is no commit's word. The last word then locks, and one more
// commit is made from lock.
Verdict commit_sweep(const Parameters& p) {
    Verdict verdict;
    Bench bench(p);
    const Outputs& out = bench.out;
    const int commits = 64, bins = 8;
    std::vector<std::uint32_t> committed = {Word{24, 0}.value()}, words;
    std::vector<double> commit_times, rises;

    // every word of the spread register, taken before the edge that follows it
    bench.on_divided = [&](int) {
        rises.push_back(bench.loop.time());
        words.push_back(bench.logic.spread_word());
    };
    auto sweep_word = [](int i) {
        std::uint32_t high = static_cast<std::uint32_t>((11 * i + 3) & 0xfff), low = (37 * i + 5) & 0xfff;
        return Word{20 + i % 5, high << 12 | low};
    };
    Word first = Word::of(22.0);
    committed.push_back(first.value());
    bench.start(first);
    bench.run_until([&] { return bench.port_idle(); }, 1e-6);
    bench.run_for(1e-6);

    int transfers = 0;
    bench.on_commit = [&](const Snapshot&) { commit_times.push_back(bench.loop.time()); };
    bench.on_transfer = [&](const Snapshot&) { ++transfers; };
    for (int i = 0; i < commits; ++i) {
        Word next = sweep_word(i);
        committed.push_back(next.value());
        bench.write(nint_register, next.nint);
        bench.write(frac_low_register, next.frac & 0xffff);
        bench.write(frac_high_register, next.frac >> 16);
        bench.write(ctrl_register, enable_bit | commit_bit);
        bench.pause(80 + 7 * (i % 9));
        bench.run_until([&] { return bench.port_idle(); }, 2e-6);
    }
    bench.run_for(0.5e-6);
    bool searching = !out.lock;
    bench.on_commit = nullptr;
    bench.on_transfer = nullptr;

    // the phase of every commit's reference edge within the tc cycle around it
    std::vector<int> hit(bins, 0);
    double shortest = 1, longest = 0;
    for (double time : commit_times) {
        auto after = std::upper_bound(rises.begin(), rises.end(), time);
        if (after == rises.begin() || after == rises.end())
            continue;
        double period = *after - *(after - 1);
        shortest = std::min(shortest, period);
        longest = std::max(longest, period);
        ++hit[std::min(bins - 1, static_cast<int>((time - *(after - 1)) / period * bins))];
    }
    int covered = static_cast<int>(std::count_if(hit.begin(), hit.end(), [](int n) { return n > 0; }));

    // the last word locks, then one more word from lock
    double taken = 0;
    bool locked = wait_lock(bench, relock_limit_s, taken);
    verdict.judge(locked, "no lock at the last word of the sweep");
    long during_search = foreign_words(words, committed);
    std::size_t from = words.size();
    Word last = sweep_word(commits);
    committed.push_back(last.value());
    bench.commit(last);
    bench.run_for(2e-6);
    std::vector<std::uint32_t> tail(words.begin() + from, words.end());
    long from_lock = foreign_words(tail, committed);
    bool reached = !tail.empty() && tail.back() == last.value();

    verdict.figure(format("%d commits during search with %d transfers, at phases in %d of %d eighths of tc cycles of "
                          "%.2f to %.2f ns, %zu words in the spread register of which %ld no commit holds; one commit "
                          "from lock, %ld such words",
                          commits, transfers, covered, bins, shortest * 1e9, longest * 1e9, from, during_search,
                          from_lock));
    verdict.judge(searching, "lock rose during the sweep");
    verdict.judge(covered == bins, "the commits did not sweep the tc cycle");
    verdict.judge(during_search == 0 && from_lock == 0, "a word in the spread register mixes two commits");
    verdict.judge(reached, "the spread register does not hold the last word");
    return verdict;
}

// The busiest normal operation for the logic's power: the 6.4 GHz word with the spread at its full depth, from
// reset through lock and then over one whole period of the triangle.
int write_stimulus(const Parameters& p, const std::string& path) {
    Word word = Word::of(25.6);
    const int depth = 5000, rate = 4000;
    Bench bench(p);
    Stimulus stimulus;
    bench.logic.on_change = [&] { stimulus.record(bench.loop.time(), bench.logic.pins()); };
    bench.start(word, spread_bit, depth, rate);

    double taken = 0;
    if (!wait_lock(bench, relock_limit_s, taken)) {
        std::fprintf(stderr, "logic_bench: no lock at N = %s with the spread\n", word.text().c_str());
        return 1;
    }
    double locked = bench.loop.time();
    bench.run_for(2e-6);
    double start = bench.loop.time(), span = 2.0 * rate * reference_period;
    bool held = true;
    bench.run_until(
        [&] {
            held = held && bench.out.lock;
            return false;
        },
        span);
    if (!held) {
        std::fprintf(stderr, "logic_bench: lock fell in the span of the stimulus\n");
        return 1;
    }
    stimulus.write(path, start, bench.loop.time());
    std::printf("stimulus_ratio = %s\n", word.text().c_str());
    std::printf("stimulus_depth_ppm = %d\n", depth);
    std::printf("stimulus_lock_us = %.4f\n", microseconds(locked));
    std::printf("stimulus_start_us = %.4f\n", microseconds(start));
    std::printf("stimulus_stop_us = %.4f\n", microseconds(bench.loop.time()));
    std::printf("stimulus_changes = %zu\n", stimulus.size());
    return 0;
}

struct Case {
    std::string name;
    std::function<Verdict(const Parameters&)> run;
};

}  // namespace

int main(int argc, char** argv) {
    bool stimulus = argc == 4 && std::string(argv[2]) == "--stimulus";
    if (argc != 2 && !stimulus) {
        std::fprintf(stderr, "usage: logic_bench PARAMS [--stimulus FILE]\n");
        return 2;
    }
    Parameters parameters;
    try {
        parameters = ilona::load_parameters(argv[1]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }
    if (!parameters.window_given) {
        std::fprintf(stderr, "logic_bench: %s has no phase window (window.up_s, window.down_s)\n", argv[1]);
        return 2;
    }
    std::printf("# parameters: %s, corner %s, phase window %+.0f ps early and %+.0f ps late\n",
                parameters.generator.c_str(), parameters.corner.c_str(), parameters.window.up_s * 1e12,
                parameters.window.down_s * 1e12);
    if (stimulus) {
        try {
            return write_stimulus(parameters, argv[3]);
        } catch (const std::exception& error) {
            std::fprintf(stderr, "logic_bench: %s\n", error.what());
            return 1;
        }
    }

    std::vector<Case> cases = {
        {"cold_start", cold_start},
        {"disable_enable", disable_enable},
        {"tc_stall", tc_stall},
        {"calibration_failure", calibration_failure},
        {"band15_inside", [](const Parameters& p) { return band_top(p, 0.995, true); }},
        {"band15_above", [](const Parameters& p) { return band_top(p, 1.01, false); }},
        {"burst_search", [](const Parameters& p) { return register_burst(p, false); }},
        {"burst_locked", [](const Parameters& p) { return register_burst(p, true); }},
        {"spread_20", [](const Parameters& p) { return spread(p, Word{20, 0}); }},
        {"spread_25_lsb", [](const Parameters& p) { return spread(p, Word{25, 1}); }},
        {"spread_24_05", [](const Parameters& p) { return spread(p, Word::of(24.05)); }},
        {"band_override", band_override},
        {"band_override_out_of_reach", band_override_out_of_reach},
        {"commit_away", commit_away},
        {"commit_beyond_band", commit_beyond_band},
        {"restart", restart},
        {"ref_stall", ref_stall},
        {"commit_between_halves", commit_between_halves},
        {"word_spacing", word_spacing},
        {"spread_stop_24", [](const Parameters& p) { return spread_stop(p, Word{24, 0}); }},
        {"spread_stop_20", [](const Parameters& p) { return spread_stop(p, Word{20, 0}); }},
        {"override_near_reach", override_near_reach},
        {"override_beyond_reach", override_beyond_reach},
        {"timeout_window_search", [](const Parameters& p) { return timeout_window(p, false); }},
        {"timeout_window_override", [](const Parameters& p) { return timeout_window(p, true); }},
        {"depth_cut_at_bottom", [](const Parameters& p) { return bottom_turn(p, false); }},
        {"rate_change_at_bottom", [](const Parameters& p) { return bottom_turn(p, true); }},
        {"spread_rate_range", spread_rate_range},
        {"commit_sweep", commit_sweep},
    };

    std::clock_t begin = std::clock();
    int failures = 0;
    for (const Case& item : cases) {
        Verdict verdict;
        long outside = Bench::outside_ratios, mismatches = Bench::preset_mismatches;
        try {
            verdict = item.run(parameters);
        } catch (const std::exception& error) {
            verdict.judge(false, std::string("stopped: ") + error.what());
        }
        verdict.judge(Bench::outside_ratios == outside, "N before its clamp outside 16 to 29");
        verdict.judge(Bench::preset_mismatches == mismatches, "hold differs from preset, or preset_b from its inverse");
        failures += !verdict.pass;
        std::printf("%s  %s: %s\n", verdict.pass ? "pass" : "FAIL", item.name.c_str(), verdict.figures.c_str());
        if (!verdict.pass)
            std::printf("      missed: %s\n", verdict.misses.c_str());
        std::fflush(stdout);
    }
    std::printf("# %.1f CPU seconds\n", double(std::clock() - begin) / CLOCKS_PER_SEC);
    std::printf("cases = %zu\n", cases.size());
    std::printf("failures = %d\n", failures);
    return 0;
}
