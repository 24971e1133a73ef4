#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <string>
#include <vector>

#include "harness.hpp"

using namespace logic_bench;

namespace {

int passed = 0, failed = 0;
std::string current;

void check(bool condition, const std::string& what) {
    if (condition)
        return;
    ++failed;
    std::printf("FAIL %s: %s\n", current.c_str(), what.c_str());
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

Parameters parameters;
constexpr double lsb = 1.0 / (1 << 24);

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_harness PARAMS\n");
        return 2;
    }
    parameters = ilona::load_parameters(argv[1]);

    run("word: the fraction with its lsb held at 1, and integer mode", [] {
        Word word = Word::of(24.05);
        check(word.nint == 24 && word.frac == 838861, "24.05 splits into 24 and 838861");
        check(Word{25, 1}.ratio() == 25 + lsb, "25 + 1 LSB");
        check(Word{25, 2}.ratio() == 25 + 3 * lsb, "an even fraction counts with its lsb at 1");
        check(Word{20, 0}.ratio() == 20, "integer mode has no lsb");
    });

    run("registers: defined results of values out of range", [] {
        Registers registers;
        registers.write(nint_register, 5);
        check(registers.nint == 19, "NINT 5 held at 19");
        registers.write(nint_register, 0x8019);
        check(registers.nint == 25, "NINT is compared as 16 bits");
        registers.write(depth_register, 9000);
        check(registers.depth == 5000, "depth held at 5000");
        registers.write(rate_register, 100);
        check(registers.rate == 3788, "rate held at 3788");
        registers.write(rate_register, 9999);
        check(registers.rate == 4166, "rate held at 4166");
        registers.write(frac_low_register, 0x1234);
        check(registers.frac == 0, "FRAC_LO alone leaves the word");
        registers.write(frac_high_register, 0xab56);
        check(registers.frac == 0x561234, "FRAC halves, bits 15 to 8 of FRAC_HI ignored");
        registers.write(frac_high_register, 0x0078);
        check(registers.frac == 0x781234, "FRAC_HI takes the staged FRAC_LO again");
        registers.write(band_register, 0x1f);
        check(registers.band == 15, "band bits 15 to 4 ignored");
        Snapshot before = registers.snapshot();
        registers.write(7, 0xffff);
        check(registers.snapshot().differences(before) == 0, "address 7 ignored");
        registers.write(ctrl_register, 0xfff6);
        check(!registers.enable && registers.spread && registers.override, "CTRL bits");
    });

    run("registers: step of the triangle against worked values", [] {
        Registers registers;
        registers.write(nint_register, 20);
        registers.write(depth_register, 5000);
        registers.write(rate_register, 4000);
        check(registers.snapshot().step == 1717986, "20.0, 5000 ppm over 4000 cycles");
        registers.write(nint_register, 25);
        registers.write(frac_low_register, 0xffff);
        registers.write(frac_high_register, 0xff);
        registers.write(rate_register, 3788);
        check(registers.snapshot().step == 2358376, "25.99, 5000 ppm over 3788 cycles");
        registers.write(depth_register, 0);
        check(registers.snapshot().step == 0, "no depth, no step");
    });

    run("rings: band reach at the pump's limits, scaled and narrowed", [] {
        check(std::abs(band_top_hz(parameters, 15) - 11.1324e9) < 1e3, "band 15 where the source current ends");
        check(std::abs(band_bottom_hz(parameters, 0) - 2.72637e9) < 1e3, "band 0 where the sink current ends");
        Parameters open = parameters;
        for (double& current : open.pump.nominal.up.y)
            current = 4e-5;
        check(band_top_hz(open, 15) == parameters.oscillator.bands[15](open.pump.nominal.up.x.back()),
              "a source that never ends tops out at its grid end");
        Parameters fast = scaled_ring(parameters, 1.5);
        check(std::abs(band_top_hz(fast, 15) / band_top_hz(parameters, 15) - 1.5) < 1e-12, "scaled by 1.5");
        Parameters narrow = narrowed_ring(parameters, 0.06);
        double vpre = parameters.filter.vpre_v;
        for (int band : {0, 8, 15}) {
            double centre = parameters.oscillator.bands[band](vpre);
            check(std::abs(narrow.oscillator.bands[band](vpre) / centre - 1) < 1e-9, "centre kept");
            check(std::abs(band_top_hz(narrow, band) / centre - 1.06) < 1e-9, "reaches 6 % above vpre");
        }
    });

    run("bench: a locked loop counts its word, and a silenced ring counts nothing", [] {
        Bench bench(parameters);
        bench.start(Word{20, 0});
        check(bench.run_until([&] { return bench.out.lock; }, 20e-6), "no lock");
        bench.run_for(2e-6);
        Bench::Measure measured = bench.measure(2048);
        check(measured.held, "lock fell");
        check(std::abs(measured.ratio / 20 - 1) < 2e-5, "ratio " + std::to_string(measured.ratio) + " against 20");
        check(std::abs((measured.ratio / 20.002 - 1) * 1e6 + 100) < 3, "100 ppm low against 20.002");
        bench.silence = true;
        bench.run_for(0.1e-6);
        double cycles = bench.loop.cycles();
        bench.run_for(1e-6);
        check(bench.loop.cycles() == cycles, "the silenced ring ran");
        check(bench.out.loss_of_lock && !bench.out.lock, "no loss_of_lock after 1.1 us of silence");
    });

    run("bench: the spread register's ratio in integer and fractional mode", [] {
        Bench bench(parameters);
        bench.start(Word{20, 0});
        bench.run_for(1e-6);
        check(bench.logic.spread_ratio() == 20, "integer mode at 20.0");
        bench.commit(Word{21, 0x800000});
        bench.run_for(1e-6);
        check(bench.logic.spread_ratio() == 21 + (0x800001) * lsb, "21.5 with its lsb held at 1");
    });

    run("bench: every commit and every transfer is reported once", [] {
        Bench bench(parameters);
        int commits = 0, transfers = 0;
        Snapshot last;
        bench.on_commit = [&](const Snapshot&) { ++commits; };
        bench.on_transfer = [&](const Snapshot& word) {
            ++transfers;
            last = word;
        };
        bench.start(Word{21, 0x123456});
        bench.run_for(1e-6);
        check(commits == 1 && transfers == 1, "one commit and one transfer, not " + std::to_string(commits) + " and " +
                                                  std::to_string(transfers));
        check(last.nint == 21 && last.frac == 0x123456, "the transfer carries the committed word");
    });

    run("bench: register writes land one a reference cycle, after the pauses", [] {
        Bench bench(parameters);
        bench.logic.reset(true);
        bench.run_cycles(4);
        bench.logic.reset(false);
        bench.write(nint_register, 21);
        bench.pause(3);
        bench.write(nint_register, 22);
        long from = bench.reference_cycles;
        bench.run_until([&] { return bench.registers.nint == 21; }, 1e-6);
        long first = bench.reference_cycles - from;
        bench.run_until([&] { return bench.registers.nint == 22; }, 1e-6);
        check(first == 1 && bench.reference_cycles - from == 5, "writes at cycles " + std::to_string(first) + " and " +
                                                                    std::to_string(bench.reference_cycles - from));
        check(bench.port_idle(), "port still busy");
    });

    run("clean run: the longest run of cycles without outside, in both orders", [] {
        std::vector<bool> flags = {false, false, false, true};
        flags.insert(flags.end(), 7, false);
        flags.push_back(true);
        flags.push_back(false);
        check(longest_clean_run(flags) == 7, "7 clean cycles after 3");
        std::vector<bool> reversed(flags.rbegin(), flags.rend());
        check(longest_clean_run(reversed) == 7, "7 clean cycles before 3");
        check(longest_clean_run(std::vector<bool>(600, false)) == 600, "600 clean cycles without a flag");
        check(longest_clean_run({true}) == 0, "a flagged cycle alone");
        bool threw = false;
        try {
            longest_clean_run({});
        } catch (const std::exception&) {
            threw = true;
        }
        check(threw, "no cycles must fail");
    });

    run("largest step: the steepest change of the spread word, rising or falling", [] {
        std::vector<std::uint32_t> words = {335544320, 335543900, 335543060, 335542640};
        check(largest_step(words) == 840, "a double step of 840 among steps of 420");
        std::vector<std::uint32_t> reversed(words.rbegin(), words.rend());
        check(largest_step(reversed) == 840, "the same words rising");
        check(largest_step({5, 5}) == 0, "no change");
        bool short_threw = false, wide_threw = false;
        try {
            largest_step({335544320});
        } catch (const std::exception&) {
            short_threw = true;
        }
        try {
            largest_step({335544320, 1u << 29});
        } catch (const std::exception&) {
            wide_threw = true;
        }
        check(short_threw, "one word must fail");
        check(wide_threw, "a word wider than 29 bits must fail");
    });

    run("top crossings: the word back at the top once a triangle period, from below", [] {
        const std::uint32_t whole = Word{20, 0}.value(), step = 420;
        std::vector<std::uint32_t> words;
        for (int period = 0; period < 3; ++period) {
            for (int i = 0; i < 5; ++i)
                words.push_back(whole - i * step);
            for (int i = 5; i > 0; --i)
                words.push_back(whole - i * step);
        }
        words.push_back(whole);
        check(top_crossings(words, whole) == std::vector<long>({10, 20, 30}), "tops 10 words apart on a half-period of 5");
        std::vector<std::uint32_t> held(8, whole);
        check(top_crossings(held, whole).empty(), "a word held at the top crosses nothing");
        bool short_threw = false, above_threw = false;
        try {
            top_crossings({whole}, whole);
        } catch (const std::exception&) {
            short_threw = true;
        }
        try {
            top_crossings({whole - step, whole + step, whole}, whole);
        } catch (const std::exception&) {
            above_threw = true;
        }
        check(short_threw, "one word must fail");
        check(above_threw, "a word above the top must fail");
    });

    run("foreign words: a word with the halves of two commits is caught, in both orders", [] {
        std::uint32_t old_word = Word{22, 0x123456}.value(), new_word = Word{23, 0x789abc}.value();
        std::uint32_t old_high = old_word & ~0xfffu, new_high = new_word & ~0xfffu;
        std::vector<std::uint32_t> committed = {old_word, new_word};
        check(foreign_words({old_word, old_word, new_word}, committed) == 0, "old then new");
        check(foreign_words({old_word, new_high | (old_word & 0xfff), new_word}, committed) == 1,
              "new high bits with the old low bits");
        check(foreign_words({new_word, old_high | (new_word & 0xfff), old_word}, committed) == 1,
              "old high bits with the new low bits");
        bool empty_threw = false, none_threw = false;
        try {
            foreign_words({old_word}, {});
        } catch (const std::exception&) {
            none_threw = true;
        }
        try {
            foreign_words({}, committed);
        } catch (const std::exception&) {
            empty_threw = true;
        }
        check(none_threw && empty_threw, "a missing list must fail");
    });

    run("pump: every nominal table scaled, leakage and shared charge kept", [] {
        Parameters weak = scaled_pump(parameters, 0.25);
        double vpre = parameters.filter.vpre_v;
        check(std::abs(weak.pump.nominal.up(vpre) / parameters.pump.nominal.up(vpre) - 0.25) < 1e-12, "source");
        check(std::abs(weak.pump.nominal.down(vpre) / parameters.pump.nominal.down(vpre) - 0.25) < 1e-12, "sink");
        check(weak.pump.leak_a == parameters.pump.leak_a && weak.pump.share_c == parameters.pump.share_c,
              "leakage and shared charge");
        bool threw = false;
        try {
            scaled_pump(parameters, 0);
        } catch (const std::exception&) {
            threw = true;
        }
        check(threw, "a scale of 0 must fail");
    });

    run("stimulus: outside ahead of the tc edge that samples it, nine fields a line", [] {
        Stimulus stimulus;
        Pins pins;
        stimulus.record(0, pins);
        pins.ref_clk = true;
        stimulus.record(10e-9, pins);
        pins.outside = true;
        stimulus.record(12e-9, pins);
        pins.tc = true;
        stimulus.record(12e-9, pins);
        pins.outside = false;
        stimulus.record(20e-9, pins);
        pins.tc = false;
        stimulus.record(20.0004e-9, pins);
        pins.ref_clk = false;
        stimulus.record(20.9995e-9, pins);
        pins.outside = true;
        stimulus.record(21e-9, pins);
        pins.tc = true;
        stimulus.record(21e-9, pins);
        const char* folder = std::getenv("TMPDIR");
        std::string path = std::string(folder ? folder : "/tmp") + "/logic_stimulus_test.txt";
        stimulus.write(path, 0, 30e-9);
        std::FILE* file = std::fopen(path.c_str(), "r");
        check(file != nullptr, "no file written");
        if (!file)
            return;
        long long start = 0, stop = 0;
        check(std::fscanf(file, "%lld %lld", &start, &stop) == 2 && stop == 30000000, "span");
        std::vector<long long> times;
        std::vector<int> outside, tc;
        long long time = 0;
        int ref = 0, rst = 0, clock = 0, flag = 0, we = 0, address = 0;
        unsigned data = 0;
        unsigned long long outputs = 0;
        int fields = 0;
        while ((fields = std::fscanf(file, "%lld %d %d %d %d %d %d %x %llx", &time, &ref, &rst, &clock, &flag, &we,
                                     &address, &data, &outputs)) == 9) {
            times.push_back(time);
            outside.push_back(flag);
            tc.push_back(clock);
        }
        std::fclose(file);
        std::remove(path.c_str());
        check(fields == EOF && times.size() == 9, std::to_string(times.size()) + " lines of nine fields");
        if (times.size() != 9)
            return;
        check(times[2] == 11999000 && outside[2] == 1 && tc[2] == 0, "outside 1 ps before the edge");
        check(times[3] == 12000000 && tc[3] == 1, "the edge at its own time");
        check(times[4] == 19999000 && outside[4] == 0, "outside falling 1 ps before the edge");
        check(times[7] == 20999500 && outside[7] == 1 && times[8] == 21000000 && tc[8] == 1,
              "never before the change ahead of it");
        bool threw = false;
        Stimulus same;
        Pins quiet;
        same.record(0, quiet);
        quiet.tc = true;
        try {
            same.record(0, quiet);
        } catch (const std::exception&) {
            threw = true;
        }
        check(threw, "a tc edge in the femtosecond of the change before it must fail");
    });

    run("bench: the phase window's flag reaches the logic before every divided rise", [] {
        // band 15 overridden 2 % short of the word, so the window flags the cycles of every slip
        Parameters slow = scaled_ring(parameters, 25 * 250e6 / 1.02 / band_top_hz(parameters, 15));
        Bench bench(slow);
        long rises = 0, flagged = 0, mismatched = 0;
        bench.start(Word{25, 0}, override_bit, 0, 4000, 15);
        bench.run_until(
            [&] {
                if (bench.edge.clock == Clock::divided_rise) {
                    ++rises;
                    flagged += bench.edge.outside;
                    mismatched += bench.logic.pins().outside != bench.edge.outside;
                }
                return bench.out.cal_fail;
            },
            40e-6);
        check(bench.out.cal_fail && !bench.out.lock, "no cal_fail beyond the reach");
        check(rises > 1000 && mismatched == 0, std::to_string(mismatched) + " rises where the logic saw another flag");
        check(flagged > 10, "the window flagged " + std::to_string(flagged) + " cycles beyond the reach");
        Parameters blind = parameters;
        blind.window_given = false;
        bool threw = false;
        try {
            Bench refused(blind);
        } catch (const std::exception&) {
            threw = true;
        }
        check(threw, "a parameter file without the window must be refused");
    });

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
