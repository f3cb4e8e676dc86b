#include "commands.hpp"
#include "figures.hpp"
#include "signal.hpp"
#include "table.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

const double pi = 3.14159265358979323846;
const double tref = 6.25e-9;

int passed = 0;
int failed = 0;
fs::path cases;
fs::path scratch;

void check(const std::string& name, bool ok, const std::string& detail = "")
{
    std::cout << (ok ? "pass " : "FAIL ") << name;
    if (!ok && !detail.empty())
        std::cout << ": " << detail;
    std::cout << "\n";
    ++(ok ? passed : failed);
}

bool near(double value, double expected, double tolerance)
{
    return std::abs(value - expected) <= tolerance;
}

// fixed-seed generator, so every run sees the same ripple
struct Noise {
    unsigned long long state;
    explicit Noise(unsigned long long seed) : state(seed) {}
    double next()
    {
        state = state * 6364136223846793005ULL + 1442695040888963407ULL;
        return static_cast<double>(state >> 11) / 9007199254740992.0 * 2 - 1;
    }
};

// cli runs

struct Run {
    int status = 0;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;
    bool clean = true;
};

Run run(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    Run result;
    result.status = run_command(args, out, err);
    result.out = out.str();
    result.err = err.str();

    // every line with an equals sign must be a figure
    const std::regex figure_line(R"(^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$)");
    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (std::regex_match(line, match, figure_line))
            result.figures[match[1]] = std::strtod(match[2].str().c_str(), nullptr);
        else if (line.find('=') != std::string::npos)
            result.clean = false;
    }
    return result;
}

double figure(const Run& result, const std::string& name)
{
    auto found = result.figures.find(name);
    return found == result.figures.end() ? std::nan("") : found->second;
}

std::string describe(const Run& result)
{
    std::string text = "status " + std::to_string(result.status);
    for (const auto& [name, value] : result.figures)
        text += ", " + name + " " + format_number(value);
    if (!result.err.empty())
        text += ", stderr " + result.err.substr(0, result.err.find('\n'));
    return text;
}

bool succeeded(const Run& result)
{
    return result.status == 0 && result.err.empty() && result.clean;
}

// a loud failure exits non-zero with one line on stderr and nothing on stdout
bool failed_loudly(const Run& result)
{
    return result.status != 0 && result.out.empty() && !result.err.empty() &&
           std::count(result.err.begin(), result.err.end(), '\n') == 1;
}

void check_failure(const std::string& name, const std::vector<std::string>& args)
{
    const Run result = run(args);
    check(name, failed_loudly(result), describe(result));
}

// generated tables

std::vector<double> time_grid(double end, double step)
{
    // alternating short and long steps, as a variable-step simulator writes
    std::vector<double> time;
    double t = 0;
    for (int k = 0; t <= end; ++k) {
        time.push_back(t);
        t += step * (k % 2 ? 1.3 : 0.7);
    }
    return time;
}

std::string write_table(const std::string& name, const std::vector<std::string>& columns,
                        const std::vector<double>& time, const std::function<std::vector<double>(double)>& row)
{
    const fs::path path = scratch / name;
    std::FILE* file = std::fopen(path.string().c_str(), "w");
    for (const auto& column : columns)
        std::fprintf(file, " %-15s", column.c_str());
    std::fprintf(file, "\n");
    for (double t : time) {
        std::fprintf(file, " %.12e", t);
        for (double value : row(t))
            std::fprintf(file, " %.12e", value);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
    return path.string();
}

// 0 to 1.8 V pulse with linear edges
double pulse(double t, double start, double rise, double width)
{
    const double p = t - start;
    if (p < 0)
        return 0;
    if (p < rise)
        return 1.8 * p / rise;
    if (p < width)
        return 1.8;
    if (p < width + rise)
        return 1.8 * (1 - (p - width) / rise);
    return 0;
}

double square(double t, double first, double period, double rise)
{
    if (t < first)
        return 0;
    const double k = std::floor((t - first) / period);
    return pulse(t, first + k * period, rise, period / 2);
}

// reference at 160 MHz from 2 ns with 50 ps edges, divider edges offset per cycle, output clock at
// clock_ratio times the reference with its edges clear of the reference's
std::string write_lock(const std::string& name, int cycles, const std::function<double(int)>& offset,
                       const std::function<double(double)>& vctrl, double clock_ratio = 25)
{
    const double first = 2e-9;
    const double rise = 50e-12;
    auto div = [&](double t) {
        const int k = static_cast<int>(std::floor((t - first) / tref));
        double level = 0;
        for (int j = k - 1; j <= k + 1; ++j)
            if (j >= 0 && j < cycles + 2)
                level = std::max(level, pulse(t, first + j * tref + offset(j), rise, tref / 2));
        return level;
    };
    const double clock_period = tref / clock_ratio;
    return write_table(name, {"time", "v(ref)", "v(div)", "v(vctrl)", "v(clk)"},
                       time_grid(first + cycles * tref, 10e-12), [&](double t) {
                           return std::vector<double>{square(t, first, tref, rise), div(t), vctrl(t),
                                                      square(t, 0.61e-9, clock_period, 20e-12)};
                       });
}

// differential input sine and a divider output with one rising edge every period input cycles
std::string write_divider(const std::string& name, double fin, int period, int div_cycles)
{
    const double tin = 1 / fin;
    const double end = (div_cycles + 1.0) * period * tin;
    return write_table(name, {"time", "v(tp,tn)", "v(div)"}, time_grid(end, tin / 50), [&](double t) {
        const double level = div_cycles > 0 ? square(t, 0.4 * tin, period * tin, 20e-12) : 0;
        return std::vector<double>{0.6 * std::sin(2 * pi * fin * t), level};
    });
}

std::string write_text(const std::string& name, const std::string& text)
{
    const fs::path path = scratch / name;
    std::ofstream(path) << text;
    return path.string();
}

std::string case_file(const std::string& name)
{
    return (cases / name).string();
}

// edges and frequency

void test_edges()
{
    const auto file = write_table("square.txt", {"time", "v(clk)"}, time_grid(100e-9, 10e-12),
                                  [](double t) { return std::vector<double>{square(t, 1e-9, tref, 50e-12)}; });

    const Run rising = run({"edges", file, "--col", "v(clk)", "--threshold", "0.9"});
    const Run falling = run({"edges", file, "--col", "V(CLK)", "--threshold", "0.9", "--falling"});
    std::vector<double> rise_times;
    std::vector<double> fall_times;
    std::istringstream rise_lines(rising.out);
    std::istringstream fall_lines(falling.out);
    for (double t; rise_lines >> t;)
        rise_times.push_back(t);
    for (double t; fall_lines >> t;)
        fall_times.push_back(t);

    check("edges: 160 MHz square rises at 1.025 ns plus k periods",
          succeeded(rising) && rising.figures.empty() && rise_times.size() == 16 &&
              near(rise_times.front(), 1.025e-9, 1e-16) && near(rise_times[15], 1.025e-9 + 15 * tref, 1e-16),
          describe(rising));
    check("edges: falling edges half a period after rising",
          succeeded(falling) && fall_times.size() == 16 && near(fall_times.front(), 1.025e-9 + tref / 2, 1e-16),
          describe(falling));

    const Run frequency = run({"frequency", file, "--col", "v(clk)", "--threshold", "0.9", "--cycles", "12"});
    check("frequency: 160 MHz square over 12 periods",
          succeeded(frequency) && near(figure(frequency, "freq_hz"), 160e6, 1) &&
              near(figure(frequency, "period_s"), tref, 1e-17),
          describe(frequency));

    check_failure("frequency: 20 periods asked of a 16 edge record fails",
                  {"frequency", file, "--col", "v(clk)", "--threshold", "0.9"});
    check_failure("edges: threshold above the swing fails", {"edges", file, "--col", "v(clk)", "--threshold", "2"});

    const double fosc = 4.0e9;
    const auto sine = write_table("sine.txt", {"time", "v(tp,tn)"}, time_grid(40 / fosc, 1 / fosc / 50),
                                  [&](double t) { return std::vector<double>{0.6 * std::sin(2 * pi * fosc * t)}; });
    const Run oscillator = run({"frequency", sine, "--col", "v(tp,tn)", "--threshold", "0", "--cycles", "30"});
    check("frequency: 4.00 GHz sine at 50 points a cycle",
          succeeded(oscillator) && near(figure(oscillator, "freq_hz"), fosc, fosc * 1e-5), describe(oscillator));
}

// lock

double steady(double t)
{
    static Noise noise(7);
    return 0.85 + 0.1e-3 * noise.next() + 0 * t;
}

void test_lock()
{
    const auto common = std::vector<std::string>{"--ref", "v(ref)", "--div", "v(div)", "--vctrl", "v(vctrl)",
                                                 "--threshold", "0.9"};
    auto lock = [&](std::vector<std::string> files, std::string ratio = "25") {
        std::vector<std::string> args{"lock"};
        args.insert(args.end(), files.begin(), files.end());
        args.insert(args.end(), common.begin(), common.end());
        args.insert(args.end(), {"--clock", "v(clk)", "--ratio", ratio});
        return args;
    };

    // sign of the offset: divider edge minus reference edge
    const std::vector<double> ref_edges{10e-9, 16.25e-9, 22.5e-9};
    const std::vector<double> late{10.037e-9, 16.287e-9, 22.537e-9};
    const std::vector<double> early{9.963e-9, 16.213e-9, 22.463e-9};
    const std::vector<double> time{0, 40e-9};
    const std::vector<double> level{0.85, 0.85};
    const auto after = lock_sequence(ref_edges, late, time, level, 160e6);
    const auto before = lock_sequence(ref_edges, early, time, level, 160e6);
    check("lock: a late divider edge reads plus 37 ps, an early one minus 37 ps",
          after.size() == 3 && before.size() == 3 && near(after[1].offset, 37e-12, 1e-15) &&
              near(before[1].offset, -37e-12, 1e-15));

    Noise ripple_noise(11);
    auto ripple = [&](double t) {
        return 0.85 + 3e-3 * std::sin(2 * pi * t / tref + 0.3) + 0.1e-3 * ripple_noise.next();
    };
    Noise drift_noise(13);
    auto drift = [&](double t) {
        return 0.85 + 3e-3 * std::sin(2 * pi * t / tref) + 3e-3 * t / (31 * tref) + 0.1e-3 * drift_noise.next();
    };
    Noise slow_noise(17);
    auto slow = [&](double t) { return 0.85 + 1.5e-3 * t / (31 * tref) + 0.1e-3 * slow_noise.next(); };
    auto constant = [](double value) { return [value](int) { return value; }; };
    auto wander = [](int k) { return 37e-12 + 15e-12 * std::sin(2 * pi * k / 8); };

    const auto known = write_lock("lock_37ps.txt", 40, constant(37e-12), steady);
    const auto rippled = write_lock("lock_ripple.txt", 40, constant(37e-12), ripple);
    const auto drifting = write_lock("lock_drift.txt", 40, constant(37e-12), drift);
    const auto wandering = write_lock("lock_wander.txt", 40, wander, steady);
    const auto distant = write_lock("lock_120ps.txt", 40, constant(120e-12), steady);
    const auto slow_drift = write_lock("lock_slow.txt", 40, constant(-10e-12), slow);
    const auto short_run = write_lock("lock_short.txt", 30, constant(37e-12), steady);

    const auto sequence = (scratch / "sequence.txt").string();
    auto args = lock({known});
    args.insert(args.end(), {"--sequence", sequence});
    const Run locked = run(args);
    check("lock: 160 MHz with a steady 37 ps offset reads locked",
          succeeded(locked) && figure(locked, "locked") == 1 && near(figure(locked, "offset_max_ps"), 37, 0.01) &&
              near(figure(locked, "offset_span_ps"), 0, 0.01) && figure(locked, "vctrl_span_mv") < 0.3,
          describe(locked));

    bool sequence_ok = false;
    try {
        const Table table = read_table(sequence);
        const auto& offsets = table.column("offset_ps");
        sequence_ok = table.rows() == 40 &&
                      std::all_of(offsets.begin(), offsets.end(), [](double x) { return near(x, 37, 0.01); }) &&
                      near(table.column("time")[0], 2.025e-9, 1e-16) && near(table.column("vctrl")[5], 0.85, 3e-4);
    } catch (const MeasureError& error) {
        std::cout << "  " << error.what() << "\n";
    }
    check("lock: the sequence file holds 40 cycles of plus 37 ps", sequence_ok);

    // VCTRL is sampled half a reference period after each reference edge
    auto ripple_args = lock({rippled});
    ripple_args.insert(ripple_args.end(), {"--sequence", sequence});
    const Run ripple_run = run(ripple_args);
    double sampled = std::nan("");
    try {
        sampled = read_table(sequence).column("vctrl").back();
    } catch (const MeasureError& error) {
        std::cout << "  " << error.what() << "\n";
    }
    const double expected = 0.85 + 3e-3 * std::sin(2 * pi * (2.025e-9 + tref / 2) / tref + 0.3);
    check("lock: 6 mV ripple with no drift reads locked, sampled mid-cycle",
          succeeded(ripple_run) && figure(ripple_run, "locked") == 1 && figure(ripple_run, "vctrl_span_mv") < 0.5 &&
              near(sampled, expected, 0.2e-3),
          describe(ripple_run) + ", sampled " + format_number(sampled));

    const Run drift_run = run(lock({drifting}));
    check("lock: 3 mV drift reads unlocked",
          succeeded(drift_run) && figure(drift_run, "locked") == 0 && near(figure(drift_run, "vctrl_span_mv"), 3, 0.3),
          describe(drift_run));

    const Run wander_run = run(lock({wandering}));
    check("lock: 30 ps offset wander reads unlocked",
          succeeded(wander_run) && figure(wander_run, "locked") == 0 &&
              near(figure(wander_run, "offset_span_ps"), 30, 0.01) &&
              near(figure(wander_run, "offset_max_ps"), 52, 0.01),
          describe(wander_run));

    const Run distant_run = run(lock({distant}));
    check("lock: a steady 120 ps offset reads unlocked",
          succeeded(distant_run) && figure(distant_run, "locked") == 0 &&
              near(figure(distant_run, "offset_max_ps"), 120, 0.01) && figure(distant_run, "offset_span_ps") < 0.01,
          describe(distant_run));

    // worst over files, both orders
    for (const auto& files : {std::vector<std::string>{slow_drift, wandering}, {wandering, slow_drift}}) {
        const Run pair = run(lock(files));
        check("lock: worst of a 1.5 mV drift and a 30 ps wander, " + fs::path(files[0]).filename().string() + " first",
              succeeded(pair) && figure(pair, "locked") == 0 && near(figure(pair, "offset_span_ps"), 30, 0.01) &&
                  near(figure(pair, "offset_max_ps"), 52, 0.01) && near(figure(pair, "vctrl_span_mv"), 1.5, 0.3),
              describe(pair));
    }
    for (const auto& files : {std::vector<std::string>{known, slow_drift}, {slow_drift, known}}) {
        const Run pair = run(lock(files));
        check("lock: two locked files stay locked, " + fs::path(files[0]).filename().string() + " first",
              succeeded(pair) && figure(pair, "locked") == 1 && near(figure(pair, "offset_max_ps"), 37, 0.01),
              describe(pair));
    }

    // the review's case: VCTRL at a rail and a slow slip, every span inside its limit
    auto rail = [](double t) { return 0.02 + 0 * t; };
    const auto slipping = write_lock("lock_slip.txt", 40, [](int k) { return 10e-12 + 0.6e-12 * k; }, rail);
    const Run slip_run = run(lock({slipping}));
    check("lock: VCTRL at 0.02 V with the offset drifting 0.6 ps a cycle reads unlocked",
          succeeded(slip_run) && figure(slip_run, "locked") == 0 && figure(slip_run, "offset_span_ps") < 20 &&
              near(figure(slip_run, "offset_drift_ps"), 18.6, 0.05) && near(figure(slip_run, "vctrl_min_v"), 0.02, 1e-4),
          describe(slip_run));

    // each new condition alone
    auto held = [](double value) { return [value](double t) { return value + 0 * t; }; };
    struct Case {
        std::string label;
        double vctrl;
        double drift;
        double clock_ratio;
        bool locked;
    };
    const std::vector<Case> cases_alone{
        {"VCTRL steady at 0.46 V reads locked", 0.46, 0, 25, true},
        {"VCTRL steady at 0.44 V reads unlocked", 0.44, 0, 25, false},
        {"VCTRL steady at 1.24 V reads locked", 1.24, 0, 25, true},
        {"VCTRL steady at 1.26 V reads unlocked", 1.26, 0, 25, false},
        {"a drift of 0.1 ps a cycle (3.1 ps over the window) reads locked", 0.85, 0.1e-12, 25, true},
        {"a drift of 0.2 ps a cycle (6.2 ps over the window) reads unlocked", 0.85, 0.2e-12, 25, false},
        {"a drift of minus 0.2 ps a cycle reads unlocked", 0.85, -0.2e-12, 25, false},
        {"the output clock at 24 times the reference reads unlocked", 0.85, 0, 24, false},
        {"the output clock at 26 times the reference reads unlocked", 0.85, 0, 26, false},
        {"the output clock at 12.5 times the reference reads unlocked", 0.85, 0, 12.5, false},
    };
    int case_number = 0;
    for (const auto& each : cases_alone) {
        const double drift = each.drift;
        const auto file = write_lock("lock_alone_" + std::to_string(case_number++) + ".txt", 40,
                                     [drift](int k) { return 37e-12 + drift * k; }, held(each.vctrl),
                                     each.clock_ratio);
        const Run alone = run(lock({file}));
        check("lock: " + each.label,
              succeeded(alone) && figure(alone, "locked") == (each.locked ? 1 : 0) &&
                  figure(alone, "clock_ok") == (each.clock_ratio == 25 ? 1 : 0) &&
                  near(figure(alone, "offset_drift_ps"), drift * 31e12, 0.05),
              describe(alone));
    }

    // the ratio of each file, both orders
    const auto at26 = write_lock("lock_26.txt", 40, constant(37e-12), steady, 26);
    const Run both = run(lock({known, at26}, "25,26"));
    const Run swapped = run(lock({at26, known}, "26,25"));
    const Run crossed = run(lock({known, at26}, "26,25"));
    check("lock: ratios 25 and 26 named in file order read locked, both orders",
          succeeded(both) && figure(both, "locked") == 1 && succeeded(swapped) && figure(swapped, "locked") == 1,
          describe(both) + "; " + describe(swapped));
    check("lock: ratios named in the wrong order read unlocked",
          succeeded(crossed) && figure(crossed, "locked") == 0 && figure(crossed, "clock_ok") == 0, describe(crossed));

    // without a clock the figure is settled, never locked
    const Run unclocked = run({"lock", known, "--ref", "v(ref)", "--div", "v(div)", "--vctrl", "v(vctrl)",
                               "--threshold", "0.9"});
    check("lock: without a clock it prints settled and no locked figure",
          succeeded(unclocked) && figure(unclocked, "settled") == 1 && std::isnan(figure(unclocked, "locked")),
          describe(unclocked));
    const Run unclocked_slip = run({"lock", slipping, "--ref", "v(ref)", "--div", "v(div)", "--vctrl", "v(vctrl)",
                                    "--threshold", "0.9"});
    check("lock: without a clock the review's case reads unsettled",
          succeeded(unclocked_slip) && figure(unclocked_slip, "settled") == 0, describe(unclocked_slip));

    check_failure("lock: a missing clock column fails", {"lock", known, "--ref", "v(ref)", "--div", "v(div)", "--vctrl",
                                                        "v(vctrl)", "--threshold", "0.9", "--clock", "v(clk_out)",
                                                        "--ratio", "25"});
    check_failure("lock: a clock without a ratio fails", {"lock", known, "--ref", "v(ref)", "--div", "v(div)",
                                                         "--vctrl", "v(vctrl)", "--threshold", "0.9", "--clock",
                                                         "v(clk)"});
    check_failure("lock: three ratios for two files fail", lock({known, at26}, "25,26,25"));
    check_failure("lock: a garbled ratio fails", lock({known}, "25x"));
    check_failure("lock: 30 reference cycles for a 32 cycle window fails", lock({short_run}));
    check_failure("lock: a missing VCTRL trace fails", lock({case_file("bands_small.txt")}));
    check_failure("lock: a missing file fails", lock({known, (scratch / "absent.txt").string()}));
    check_failure("lock: a row with a missing field fails", lock({case_file("garbled_fields.txt")}));
    check_failure("lock: a garbled number fails", lock({case_file("garbled_number.txt")}));
    check_failure("lock: a header without rows fails", lock({case_file("header_only.txt")}));
    check_failure("lock: a table written without wr_singlescale fails", lock({case_file("repeated_time.txt")}));
    check_failure("lock: the threshold is required",
                  {"lock", known, "--ref", "v(ref)", "--div", "v(div)", "--vctrl", "v(vctrl)"});
}

// correction

// A transistor run's release, as the loop bench makes it: REF from 2 ns, the pump released at 15 ns, so that
// the cycles start at REF edge 3 (20.75 ns). The divider holds the first offset before the release. VCTRL
// holds each cycle's value before its detector edge, with a kick after each pulse that has died out by the
// next, and 27 mV of ripple at twice the tank frequency.
const double correction_release = 15e-9;
const int correction_first_edge = 3;

struct CorrectionTrace {
    std::vector<double> offsets;
    std::vector<double> vctrl;
    double tank = 4e9;
    int extra_cycles = 2;

    std::string write(const std::string& name) const
    {
        const double first = 2e-9;
        const int total = correction_first_edge + static_cast<int>(offsets.size());
        auto offset = [&](int j) {
            const int k = std::clamp(j - correction_first_edge, 0, static_cast<int>(offsets.size()) - 1);
            return offsets[k];
        };
        auto div = [&](double t) {
            const int k = static_cast<int>(std::floor((t - first) / tref));
            double level = 0;
            for (int j = k - 1; j <= k + 1; ++j)
                if (j >= 0 && j < total + extra_cycles)
                    level = std::max(level, pulse(t, first + j * tref + offset(j), 50e-12, tref / 2));
            return level;
        };
        auto control = [&](double t) {
            const int j = static_cast<int>(std::floor((t - first) / tref)) - correction_first_edge;
            double level;
            if (j < 0) {
                level = vctrl.front();
            } else {
                const int k = std::min(j, static_cast<int>(offsets.size()) - 1);
                const double next = vctrl[std::min(k + 1, static_cast<int>(vctrl.size()) - 1)];
                const double edge = first + (j + correction_first_edge) * tref;
                const double kick = offsets[k] > 0 ? -0.3 : 0.3;
                level = next + kick * std::exp(-(t - edge) / 0.5e-9);
            }
            return level + 13.5e-3 * std::sin(2 * pi * 2 * tank * t);
        };
        const double end = first + (total + extra_cycles) * tref;
        return write_table(name, {"time", "v(ref)", "v(div)", "v(vctrl)", "v(lp,ln)"}, time_grid(end, 10e-12),
                           [&](double t) {
                               return std::vector<double>{square(t, first, tref, 50e-12), div(t), control(t),
                                                          0.6 * std::sin(2 * pi * tank * t)};
                           });
    }
};

// VCTRL before each cycle from the offsets summed before it, each volt per second of offset, and a share of
// the last offset still on the filter's C2
std::vector<double> control_levels(const std::vector<double>& offsets, double per_offset, double last_share)
{
    std::vector<double> levels;
    double summed = 0;
    for (std::size_t k = 0; k <= offsets.size(); ++k) {
        const double last = k > 0 ? offsets[k - 1] : 0;
        levels.push_back(0.85 + per_offset * summed + per_offset * last_share * last);
        if (k < offsets.size())
            summed += offsets[k];
    }
    return levels;
}

// the tank frequency whose DIV period at ratio 25 drifts by the given time a cycle
double tank_for_drift(double drift)
{
    return 25 / (tref + drift);
}

void test_correction()
{
    const std::vector<std::string> common{"--ref", "v(ref)", "--div", "v(div)", "--vctrl", "v(vctrl)", "--tank",
                                          "v(lp,ln)", "--threshold", "0.9"};
    auto correction = [&](std::vector<std::string> files, std::string from = "15n", std::string ratio = "25") {
        std::vector<std::string> args{"correction"};
        args.insert(args.end(), files.begin(), files.end());
        args.insert(args.end(), common.begin(), common.end());
        args.insert(args.end(), {"--from", from, "--ratio", ratio});
        return args;
    };
    auto signed_drift = [](const Run& result, const std::string& file) {
        const std::regex line("correction " + file + ": .*drift (-?[0-9.]+) ps a cycle");
        std::smatch match;
        return std::regex_search(result.out, match, line) ? std::strtod(match[1].str().c_str(), nullptr)
                                                          : std::nan("");
    };

    // decaying, 0.05 mV per ps of summed offset, tank 1.25 ps a cycle slow
    const double per_offset = -0.05e-3 / 1e-12;
    CorrectionTrace decaying;
    for (int k = 0; k < 10; ++k)
        decaying.offsets.push_back(500e-12 * std::pow(0.8, k));
    decaying.vctrl = control_levels(decaying.offsets, per_offset, 0);
    decaying.tank = tank_for_drift(1.25e-12);
    const auto decaying_file = decaying.write("correction_decaying.txt");
    const auto sequence = (scratch / "correction_sequence.txt").string();
    auto args = correction({decaying_file});
    args.insert(args.end(), {"--sequence", sequence});
    const Run decaying_run = run(args);
    check("correction: 500 ps falling by 0.8 a cycle corrects, decay 0.8, -0.05 mV per ps, drift 1.25 ps",
          succeeded(decaying_run) && figure(decaying_run, "correction_ok") == 1 &&
              near(figure(decaying_run, "decay_per_cycle"), 0.8, 0.002) &&
              near(figure(decaying_run, "vctrl_mv_per_ps"), -0.05, 0.001) &&
              near(figure(decaying_run, "drift_ps_per_cycle"), 1.25, 0.05) &&
              near(signed_drift(decaying_run, decaying_file), 1.25, 0.05),
          describe(decaying_run));

    // the sequence starts at the first REF edge after the release, VCTRL read before the edge under the ripple
    std::ifstream sequence_in(sequence);
    std::string header;
    std::getline(sequence_in, header);
    int rows = 0;
    bool rows_ok = header == "file cycle time offset_ps vctrl_before";
    for (std::string line; std::getline(sequence_in, line); ++rows) {
        std::istringstream fields(line);
        int file = -1, cycle = -1;
        double time = 0, offset = 0, level = 0;
        fields >> file >> cycle >> time >> offset >> level;
        rows_ok = rows_ok && file == 0 && cycle == rows && near(time, 2.025e-9 + (rows + 3) * tref, 1e-12) &&
                  near(offset, decaying.offsets[rows] * 1e12, 0.05) && near(level, decaying.vctrl[rows], 0.5e-3);
    }
    check("correction: the sequence holds ten cycles from the REF edge at 20.775 ns with VCTRL within 0.5 mV before each edge",
          rows_ok && rows == 10);

    // early start: the same correction mirrored
    CorrectionTrace early;
    for (double offset : decaying.offsets)
        early.offsets.push_back(-offset);
    early.vctrl = control_levels(early.offsets, per_offset, 0);
    early.tank = tank_for_drift(-1.25e-12);
    const auto early_file = early.write("correction_early.txt");
    const Run early_run = run(correction({early_file}));
    check("correction: an early start corrected the other way corrects, drift -1.25 ps",
          succeeded(early_run) && figure(early_run, "correction_ok") == 1 &&
              near(figure(early_run, "decay_per_cycle"), 0.8, 0.002) &&
              near(figure(early_run, "vctrl_mv_per_ps"), -0.05, 0.001) &&
              near(figure(early_run, "drift_ps_per_cycle"), 1.25, 0.05) &&
              near(signed_drift(early_run, early_file), -1.25, 0.05),
          describe(early_run));

    // overshoot through zero that decays, with the last pulse's share still on C2
    CorrectionTrace overshoot;
    for (int k = 0; k < 10; ++k)
        overshoot.offsets.push_back(600e-12 * std::exp(-k / 4.0) * std::cos(0.8 * k));
    overshoot.vctrl = control_levels(overshoot.offsets, -0.03e-3 / 1e-12, 10);
    const Run overshoot_run = run(correction({overshoot.write("correction_overshoot.txt")}));
    check("correction: an offset that overshoots through zero and decays corrects",
          succeeded(overshoot_run) && figure(overshoot_run, "correction_ok") == 1 &&
              figure(overshoot_run, "decay_per_cycle") < 1 && figure(overshoot_run, "vctrl_mv_per_ps") < 0,
          describe(overshoot_run));

    // the oscillator's gain of the wrong sign: VCTRL falls while DIV is late and the offset grows
    CorrectionTrace growing;
    for (int k = 0; k < 10; ++k)
        growing.offsets.push_back(100e-12 * std::pow(1.15, k));
    growing.vctrl = control_levels(growing.offsets, per_offset, 0);
    const Run growing_run = run(correction({growing.write("correction_growing.txt")}));
    check("correction: an offset growing by 1.15 a cycle does not correct",
          succeeded(growing_run) && figure(growing_run, "correction_ok") == 0 && figure(growing_run, "decaying") == 0 &&
              figure(growing_run, "right_way") == 1 && near(figure(growing_run, "decay_per_cycle"), 1.15, 0.003),
          describe(growing_run));

    // a pump that raises VCTRL while DIV is late, with an oscillator gain that still closes the loop
    CorrectionTrace reversed = decaying;
    reversed.vctrl = control_levels(reversed.offsets, -per_offset, 0);
    const Run reversed_run = run(correction({reversed.write("correction_reversed.txt")}));
    check("correction: VCTRL rising while DIV is late does not correct",
          succeeded(reversed_run) && figure(reversed_run, "correction_ok") == 0 && figure(reversed_run, "decaying") == 1 &&
              figure(reversed_run, "right_way") == 0 && near(figure(reversed_run, "vctrl_mv_per_ps"), 0.05, 0.001),
          describe(reversed_run));

    // a slip through zero: the magnitude falls and grows again as much
    CorrectionTrace slip;
    for (int k = 0; k < 10; ++k)
        slip.offsets.push_back(450e-12 - 100e-12 * k);
    slip.vctrl = control_levels(slip.offsets, per_offset, 0);
    const Run slip_run = run(correction({slip.write("correction_slip.txt")}));
    check("correction: 450 ps falling through zero to -450 ps does not correct",
          succeeded(slip_run) && figure(slip_run, "correction_ok") == 0 && figure(slip_run, "decaying") == 0,
          describe(slip_run));

    // the worst of two files in both orders: the slower decay, the larger drift either way
    CorrectionTrace slower;
    for (int k = 0; k < 10; ++k)
        slower.offsets.push_back(400e-12 * std::pow(0.9, k));
    slower.vctrl = control_levels(slower.offsets, -0.02e-3 / 1e-12, 0);
    slower.tank = tank_for_drift(-3e-12);
    const auto slower_file = slower.write("correction_slower.txt");
    for (const auto& files : {std::vector<std::string>{decaying_file, slower_file},
                              std::vector<std::string>{slower_file, decaying_file}}) {
        const Run pair = run(correction(files));
        check("correction: worst of decay 0.8 and 0.9, drift 1.25 and -3 ps, " +
                  fs::path(files[0]).filename().string() + " first",
              succeeded(pair) && figure(pair, "correction_ok") == 1 && near(figure(pair, "decay_per_cycle"), 0.9, 0.002) &&
                  near(figure(pair, "vctrl_mv_per_ps"), -0.02, 0.001) &&
                  near(figure(pair, "drift_ps_per_cycle"), 3, 0.05),
              describe(pair));
    }
    const auto growing_file = (scratch / "correction_growing.txt").string();
    for (const auto& files : {std::vector<std::string>{decaying_file, growing_file},
                              std::vector<std::string>{growing_file, decaying_file}}) {
        const Run pair = run(correction(files));
        check("correction: a growing offset beside a decaying one does not correct, " +
                  fs::path(files[0]).filename().string() + " first",
              succeeded(pair) && figure(pair, "correction_ok") == 0 && near(figure(pair, "decay_per_cycle"), 1.15, 0.003),
              describe(pair));
    }

    // a release per file: the later one starts a cycle on, at 320 ps
    const Run later = run(correction({decaying_file, decaying_file}, "15n,21n"));
    const std::string text = later.out;
    const bool shifted = text.find("offsets ps: 500.0 400.0") != std::string::npos &&
                         text.find("offsets ps: 400.0 320.0") != std::string::npos;
    check("correction: each file starts at the first REF edge after its own release", succeeded(later) && shifted,
          describe(later));

    // a start too close to lock cannot be judged
    CorrectionTrace near_lock;
    for (int k = 0; k < 10; ++k)
        near_lock.offsets.push_back(40e-12 * std::pow(0.8, k));
    near_lock.vctrl = control_levels(near_lock.offsets, per_offset, 0);
    check_failure("correction: a largest offset of 40 ps fails", correction({near_lock.write("correction_near.txt")}));

    CorrectionTrace short_trace = decaying;
    short_trace.extra_cycles = -4;
    check_failure("correction: six cycles of data for ten fails", correction({short_trace.write("correction_short.txt")}));
    check_failure("correction: a release after the data fails", correction({decaying_file}, "90n"));
    check_failure("correction: a release too early for the tank window fails", correction({decaying_file}, "3n"));
    check_failure("correction: two releases for one file fail", correction({decaying_file}, "15n,21n"));
    check_failure("correction: a garbled release fails", correction({decaying_file}, "15x"));
    check_failure("correction: five cycles fail", [&] {
        auto five = correction({decaying_file});
        five.insert(five.end(), {"--cycles", "5"});
        return five;
    }());
    check_failure("correction: the ratio is required",
                  {"correction", decaying_file, "--ref", "v(ref)", "--div", "v(div)", "--vctrl", "v(vctrl)", "--tank",
                   "v(lp,ln)", "--threshold", "0.9", "--from", "15n"});
    check_failure("correction: a missing tank column fails",
                  {"correction", decaying_file, "--ref", "v(ref)", "--div", "v(div)", "--vctrl", "v(vctrl)", "--tank",
                   "v(tp,tn)", "--threshold", "0.9", "--from", "15n", "--ratio", "25"});
    check_failure("correction: a missing VCTRL trace fails", correction({case_file("bands_small.txt")}));
    check_failure("correction: a missing file fails", correction({(scratch / "absent.txt").string()}));
    check_failure("correction: a row with a missing field fails", correction({case_file("garbled_fields.txt")}));
    check_failure("correction: a garbled number fails", correction({case_file("garbled_number.txt")}));
}

// divider

// divider output whose periods count the given numbers of input cycles, each edge 0.4 of a cycle late
std::string write_counts(const std::string& name, double fin, const std::vector<int>& counts)
{
    const double tin = 1 / fin;
    std::vector<double> edges{0.4 * tin};
    for (int count : counts)
        edges.push_back(edges.back() + count * tin);
    return write_table(name, {"time", "v(tp,tn)", "v(div)"}, time_grid(edges.back() + 4 * tin, tin / 50),
                       [&](double t) {
                           double level = 0;
                           for (double edge : edges)
                               level = std::max(level, pulse(t, edge, 20e-12, 3 * tin));
                           return std::vector<double>{0.6 * std::sin(2 * pi * fin * t), level};
                       });
}

// the time at a phase of one period of a count sequence
double period_time(double fin, const std::vector<int>& counts, int period, double phase)
{
    double cycles = 0.4;
    for (int k = 0; k < period; ++k)
        cycles += counts[k];
    return (cycles + phase * counts[period]) / fin;
}

void test_ratio_change(const std::string& sweep_list)
{
    const double fin = 4.4e9;
    std::ifstream sweep_in(sweep_list);
    const std::string sweep_text((std::istreambuf_iterator<char>(sweep_in)), std::istreambuf_iterator<char>());

    // steps to 26 early in period 3 (taken at once) and back to 25 in mid period 5 (taken one period late)
    const std::vector<int> good{25, 25, 25, 26, 26, 26, 25, 25};
    auto change_line = [&](const std::string& data, const std::vector<int>& counts, int first, int second,
                           int first_ratio = 25, int to_first = 26, int to_second = 25) {
        return "change " + format_number(fin) + " " + std::to_string(first_ratio) + " " + data + " " +
               format_number(period_time(fin, counts, first, 0.05)) + " " + std::to_string(to_first) + " " +
               format_number(period_time(fin, counts, second, 0.5)) + " " + std::to_string(to_second) + "\n";
    };
    auto judged = [&](const std::string& name, const std::vector<int>& counts, int first, int second,
                      int first_ratio = 25, int to_first = 26, int to_second = 25) {
        const std::string data = name + ".txt";
        write_counts(data, fin, counts);
        return run({"divider", write_text(name + ".list", sweep_text + change_line(data, counts, first, second,
                                                                                   first_ratio, to_first, to_second))});
    };

    const Run taken = judged("change_good", good, 3, 5);
    check("divider: steps taken in their own period or the next read ratio_change_ok 1",
          succeeded(taken) && figure(taken, "ratio_change_ok") == 1 && near(figure(taken, "fmax_ghz"), 4.0, 1e-9) &&
              taken.out.find("25 to 26 at") != std::string::npos &&
              taken.out.find("phase 0.05 of its divider period: pass, counts 26 26") != std::string::npos &&
              taken.out.find("26 to 25 at") != std::string::npos &&
              taken.out.find("phase 0.50 of its divider period: pass, counts 26 25 25") != std::string::npos,
          describe(taken) + " " + taken.out);

    const Run late = judged("change_late", {25, 25, 25, 25, 25, 26, 26, 25}, 3, 6);
    check("divider: a step taken two periods late reads ratio_change_ok 0",
          succeeded(late) && figure(late, "ratio_change_ok") == 0 &&
              late.out.find("25 to 26 at") != std::string::npos && late.out.find("FAIL, counts 25 25") != std::string::npos,
          describe(late));

    const Run short_count = judged("change_24", {25, 25, 25, 24, 26, 26, 25, 25}, 3, 5);
    check("divider: a period of 24 at a step reads ratio_change_ok 0",
          succeeded(short_count) && figure(short_count, "ratio_change_ok") == 0, describe(short_count));

    const Run late_second = judged("change_late_second", {25, 25, 25, 26, 26, 26, 26, 25}, 3, 5);
    check("divider: a late second step alone reads ratio_change_ok 0",
          succeeded(late_second) && figure(late_second, "ratio_change_ok") == 0 &&
              late_second.out.find("phase 0.05 of its divider period: pass") != std::string::npos,
          describe(late_second));

    const Run swapped = judged("change_swapped", good, 3, 5, 26, 25, 26);
    check("divider: the ratios listed the wrong way round read ratio_change_ok 0",
          succeeded(swapped) && figure(swapped, "ratio_change_ok") == 0, describe(swapped));

    const Run plain = run({"divider", sweep_list});
    check("divider: a sweep without a change line prints no ratio_change_ok",
          succeeded(plain) && std::isnan(figure(plain, "ratio_change_ok")), describe(plain));

    // a run that cannot be judged keeps the sweep's figure and prints none of its own
    write_counts("change_end.txt", fin, {25, 25, 25, 26, 26});
    const Run unended = run({"divider", write_text("change_end.list",
                                                   sweep_text + "change 4.4e9 25 change_end.txt " +
                                                       format_number(period_time(fin, {25, 25, 25, 26, 26}, 4, 0.5)) +
                                                       " 26\n")});
    check("divider: a step without a whole period after it prints no ratio_change_ok",
          succeeded(unended) && std::isnan(figure(unended, "ratio_change_ok")) &&
              near(figure(unended, "fmax_ghz"), 4.0, 1e-9) && unended.out.find("not judged") != std::string::npos,
          describe(unended));
    const Run early = run({"divider", write_text("change_early.list",
                                                 sweep_text + "change 4.4e9 25 change_good.txt 1e-9 26\n")});
    check("divider: a step before any judged period prints no ratio_change_ok",
          succeeded(early) && std::isnan(figure(early, "ratio_change_ok")), describe(early));
    write_counts("change_dead.txt", fin, {});
    const Run dead = run({"divider", write_text("change_dead.list",
                                                sweep_text + "change 4.4e9 25 change_dead.txt 2e-8 26\n" +
                                                    change_line("change_good.txt", good, 3, 5))});
    check("divider: a stopped divider in one change run prints no ratio_change_ok beside a good one",
          succeeded(dead) && std::isnan(figure(dead, "ratio_change_ok")) && near(figure(dead, "fmax_ghz"), 4.0, 1e-9),
          describe(dead));
    // a run that goes on to other ratios after its last step, judged only up to its end
    const std::vector<int> onward{25, 25, 25, 26, 26, 26, 25, 25, 25, 25, 24, 24};
    write_counts("change_onward.txt", fin, onward);
    const std::string onward_line = change_line("change_onward.txt", onward, 3, 5);
    auto ended = [&](const std::string& name, int period) {
        return run({"divider", write_text(name + ".list", sweep_text + onward_line.substr(0, onward_line.size() - 1) +
                                                              " to " + format_number(period_time(fin, onward, period, 0.5)) +
                                                              "\n")});
    };
    const Run ended_good = ended("change_to", 9);
    check("divider: a change run judged up to its end reads ratio_change_ok 1 before later counts of 24",
          succeeded(ended_good) && figure(ended_good, "ratio_change_ok") == 1 &&
              ended_good.out.find("counts 26 25 25 25\n") != std::string::npos,
          describe(ended_good) + " " + ended_good.out);
    const Run ended_late = ended("change_to_late", 11);
    check("divider: a change run whose end takes in a count of 24 reads ratio_change_ok 0",
          succeeded(ended_late) && figure(ended_late, "ratio_change_ok") == 0, describe(ended_late));
    const Run unended_onward = run({"divider", write_text("change_onward.list", sweep_text + onward_line)});
    check("divider: the same run without its end reads ratio_change_ok 0",
          succeeded(unended_onward) && figure(unended_onward, "ratio_change_ok") == 0, describe(unended_onward));
    check_failure("divider: a change run ending before its last step fails",
                  {"divider", write_text("change_to_early.list",
                                         sweep_text + onward_line.substr(0, onward_line.size() - 1) + " to 1e-9\n")});
    check_failure("divider: a change run with a garbled end fails",
                  {"divider", write_text("change_to_garbled.list",
                                         sweep_text + onward_line.substr(0, onward_line.size() - 1) + " to 2x-7\n")});
    check_failure("divider: a change line without a ratio after its time fails",
                  {"divider", write_text("change_odd.list", sweep_text + "change 4.4e9 25 change_good.txt 2e-8\n")});
    check_failure("divider: a change line with a garbled time fails",
                  {"divider", write_text("change_garbled.list", sweep_text + "change 4.4e9 25 change_good.txt 2x-8 26\n")});
    check_failure("divider: a change run with a missing data file fails",
                  {"divider", write_text("change_missing.list", sweep_text + "change 4.4e9 25 absent.txt 2e-8 26\n")});
}

// one swept run judged in windows, the period holding each window's start left out
void test_divider_window()
{
    const double fin = 4.4e9;
    const std::vector<int> counts{25, 25, 24, 26, 26, 26, 25, 25};
    write_counts("window.txt", fin, counts);
    auto at = [&](int period, double phase) { return format_number(period_time(fin, counts, period, phase)); };
    const std::string low = "3e9 25 div_30_25.txt\n3e9 26 div_30_26.txt\n";
    auto windows = [&](const std::string& name, const std::string& lines) {
        return run({"divider", write_text(name + ".list", low + lines)});
    };

    const Run good = windows("window_good", "4.4e9 25 window.txt 0 " + at(2, 0.5) + "\n4.4e9 26 window.txt " +
                                                at(2, 0.5) + " " + at(5, 0.5) + "\n");
    check("divider: windows over two periods of 25 and of 26 past a period of 24 give fmax 4.4 GHz",
          succeeded(good) && near(figure(good, "fmax_ghz"), 4.4, 1e-9) &&
              good.out.find("ratio 26 from") != std::string::npos &&
              good.out.find(": pass, 2 periods, counts 26 26") != std::string::npos,
          describe(good) + " " + good.out);

    const Run swapped = windows("window_swapped", "4.4e9 26 window.txt 0 " + at(2, 0.5) + "\n4.4e9 25 window.txt " +
                                                      at(2, 0.5) + " " + at(5, 0.5) + "\n");
    check("divider: windows with the ratios swapped fail 4.4 GHz",
          succeeded(swapped) && near(figure(swapped, "fmax_ghz"), 3.0, 1e-9), describe(swapped));

    const Run early = windows("window_early", "4.4e9 25 window.txt 0 " + at(2, 0.5) + "\n4.4e9 26 window.txt " +
                                                  at(1, 0.5) + " " + at(5, 0.5) + "\n");
    check("divider: a window that takes in the period of 24 fails",
          succeeded(early) && near(figure(early, "fmax_ghz"), 3.0, 1e-9) &&
              early.out.find("FAIL, 3 periods, counts 24 26 26") != std::string::npos,
          describe(early) + " " + early.out);

    const Run single = windows("window_single", "4.4e9 25 window.txt 0 " + at(2, 0.5) + "\n4.4e9 26 window.txt " +
                                                    at(3, 0.5) + " " + at(5, 0.5) + "\n");
    check("divider: a window holding one whole period fails",
          succeeded(single) && near(figure(single, "fmax_ghz"), 3.0, 1e-9) &&
              single.out.find("FAIL, 1 periods, counts 26") != std::string::npos,
          describe(single) + " " + single.out);

    check_failure("divider: a window ending before it starts fails",
                  {"divider", write_text("window_reversed.list", low + "4.4e9 26 window.txt " + at(5, 0.5) + " " +
                                                                    at(2, 0.5) + "\n")});
    check_failure("divider: a garbled window fails",
                  {"divider", write_text("window_garbled.list", low + "4.4e9 26 window.txt 2x-9 3e-8\n")});
    check_failure("divider: a window without its end fails",
                  {"divider", write_text("window_open.list", low + "4.4e9 26 window.txt 2e-9\n")});
}

void test_divider()
{
    std::vector<double> input;
    for (int k = 1; k <= 100; ++k)
        input.push_back(k);
    const auto counts = divider_counts(input, {0, 25, 50, 75, 100}, 0);
    check("divider: an input edge on a divider edge counts in the period it ends",
          counts == std::vector<int>{25, 25, 25, 25});
    check("divider: skip drops the first periods", divider_counts(input, {0, 25, 50, 75, 100}, 2).size() == 2);
    check("divider: edges within 1 ps of input edges, on either side, count the same",
          divider_counts(input, {10.001, 11.999, 14.0005, 15.9992, 18}, 0) == std::vector<int>{2, 2, 2, 2});
    check("divider: a period one cycle short or long reads its own count, in either order",
          divider_counts(input, {10.4, 11.4, 14.4, 16.4}, 0) == std::vector<int>{1, 3, 2} &&
              divider_counts(input, {10.4, 13.4, 14.4, 16.4}, 0) == std::vector<int>{3, 1, 2});
    check("divider: a delay that moves by a quarter cycle within the run still counts",
          divider_counts(input, {10.4, 12.65, 14.4}, 0) == std::vector<int>{2, 2});
    check("divider: periods ending over a cycle past the input record read 0",
          divider_counts(input, {95.3, 97.3, 99.3, 101.3, 103.3}, 0) == std::vector<int>{2, 2, 0, 0});
    check("divider: no input edges give no counts", divider_counts({}, {1, 3, 5}, 0) == std::vector<int>{0, 0});
    check("divider: two good periods are too few", !divider_pass({25, 25}, 25) && divider_pass({25, 25, 25}, 25));

    // a pass at 4.8 GHz above the ratio 26 failure at 4.4 GHz must not count
    std::string list;
    for (double fin : {4.8e9, 3.0e9, 4.4e9, 4.0e9})
        for (int ratio : {25, 26}) {
            const int period = fin == 4.4e9 && ratio == 26 ? 25 : ratio;
            const std::string name = "div_" + std::to_string(static_cast<int>(fin / 1e8)) + "_" +
                                     std::to_string(ratio) + ".txt";
            write_divider(name, fin, period, 8);
            list += format_number(fin) + " " + std::to_string(ratio) + " " + name + "\n";
        }
    const auto sweep = write_text("divider.list", "# fin ratio data\n" + list);
    const Run swept = run({"divider", sweep});
    check("divider: ratio 25 and 26 sweep gives fmax 4.0 GHz",
          succeeded(swept) && near(figure(swept, "fmax_ghz"), 4.0, 1e-9) &&
              swept.out.find("fin 4.0000 GHz ratio 25: pass, 6 periods, counts 25 25 25 25 25 25") !=
                  std::string::npos,
          describe(swept));

    write_divider("div_dead.txt", 4.8e9, 25, 0);
    const auto dead =
        write_text("divider_dead.list", "3e9 25 div_30_25.txt\n4e9 25 div_40_25.txt\n4.8e9 25 div_dead.txt\n");
    const Run dead_run = run({"divider", dead});
    check("divider: a stopped divider fails its point, not the run",
          succeeded(dead_run) && near(figure(dead_run, "fmax_ghz"), 4.0, 1e-9), describe(dead_run));

    const auto lacking =
        write_text("divider_lacking.list", "3e9 25 div_30_25.txt\n3e9 26 div_30_26.txt\n4e9 25 div_40_25.txt\n");
    const Run lacking_run = run({"divider", lacking});
    check("divider: a frequency without every ratio ends the sweep",
          succeeded(lacking_run) && near(figure(lacking_run, "fmax_ghz"), 3.0, 1e-9), describe(lacking_run));

    check_failure("divider: failing at the lowest frequency fails",
                  {"divider", write_text("divider_low.list", "4.4e9 26 div_44_26.txt\n4.8e9 26 div_48_26.txt\n")});
    check_failure("divider: a missing data file fails",
                  {"divider", write_text("divider_missing.list", "3e9 25 div_30_25.txt\n4e9 25 absent.txt\n")});
    check_failure("divider: a missing column fails", {"divider", sweep, "--out", "v(div80)"});
    check_failure("divider: a list line with two fields fails",
                  {"divider", write_text("divider_short.list", "3e9 div_30_25.txt\n")});
    check_failure("divider: a missing list fails", {"divider", (scratch / "absent.list").string()});

    test_ratio_change(sweep);
    test_divider_window();
}

// power

// supply current and an output clock at clock_ratio times the reference, on an alternating grid
std::string write_supply(const std::string& name, double end, const std::function<double(double)>& current,
                         double clock_ratio = 25)
{
    const double period = tref / clock_ratio;
    return write_table(name, {"time", "i(vdd)", "v(clk_out)"}, time_grid(end, 10e-12), [&](double t) {
        return std::vector<double>{current(t), clock_ratio > 0 ? square(t, 0.13e-9, period, 20e-12) : 0};
    });
}

void test_power()
{
    auto power = [](std::vector<std::string> files, std::string from, std::string to, std::string ratio = "25") {
        std::vector<std::string> args{"power"};
        args.insert(args.end(), files.begin(), files.end());
        args.insert(args.end(), {"--current", "i(vdd)", "--vdd", "1.8", "--from", from, "--to", to, "--clock",
                                 "v(clk_out)", "--ratio", ratio});
        return args;
    };

    // windows of 12 and 10 reference periods
    const auto constant = write_supply("supply_10ma.txt", 100e-9, [](double) { return -10e-3; });
    const Run flat = run(power({constant}, "10.05n", "85.05e-9"));
    check("power: 10 mA from 1.8 V is 18 mW with 300 clock edges in 12 periods",
          succeeded(flat) && near(figure(flat, "power_mw"), 18, 1e-9) &&
              flat.out.find("300 clock edges in 12 reference periods") != std::string::npos,
          describe(flat));

    // a ramp on random steps, on which the trapezoid is exact
    std::vector<double> time{0};
    Noise steps(3);
    while (time.back() < 100e-9)
        time.push_back(time.back() + 10e-12 * (1.05 + steps.next()));
    const auto ramp = write_table("supply_ramp.txt", {"time", "i(vdd)", "v(clk_out)"}, time, [](double t) {
        return std::vector<double>{-5e-3 - 10e-3 * (t - 20e-9) / 62.5e-9, square(t, 0.13e-9, tref / 25, 20e-12)};
    });
    const Run ramped = run(power({ramp}, "20n", "82.5n"));
    check("power: a 5 to 15 mA ramp on random steps is 18 mW",
          succeeded(ramped) && near(figure(ramped, "power_mw"), 18, 1e-6), describe(ramped));

    const auto long_ramp = write_supply("supply_300ns.txt", 301e-9,
                                        [](double t) { return t < 100e-9 ? -10e-3 : -10e-3 - 10e-3 * (t - 100e-9) / 200e-9; });
    const Run suffixed = run(power({long_ramp}, "100n", "300n"));
    check("power: a 10 to 20 mA ramp from 100n to 300n, 32 periods, is 27 mW",
          succeeded(suffixed) && near(figure(suffixed, "power_mw"), 27, 1e-3), describe(suffixed));

    const auto absorbing = write_supply("supply_sink.txt", 100e-9, [](double) { return 10e-3; });
    const Run sink = run(power({absorbing}, "10n", "85n"));
    check("power: a source absorbing 10 mA reads minus 18 mW",
          succeeded(sink) && near(figure(sink, "power_mw"), -18, 1e-9), describe(sink));

    const auto half = write_supply("supply_5ma.txt", 100e-9, [](double) { return -5e-3; }, 26);
    for (const auto& [files, ratios] :
         {std::pair<std::vector<std::string>, std::string>{{constant, half}, "25,26"}, {{half, constant}, "26,25"}}) {
        const Run pair = run(power(files, "10n", "85n", ratios));
        check("power: the larger of 18 and 9 mW, " + fs::path(files[0]).filename().string() + " first",
              succeeded(pair) && near(figure(pair, "power_mw"), 18, 1e-9) &&
                  pair.out.find("9.0000 mW") != std::string::npos,
              describe(pair));
    }

    // the output must run at M times the reference over the window
    const auto slow_clock = write_supply("supply_24.txt", 100e-9, [](double) { return -10e-3; }, 24);
    const auto stopped = write_supply("supply_stopped.txt", 100e-9, [](double) { return -10e-3; }, 0);
    check_failure("power: the output clock at 24 times the reference fails", power({slow_clock}, "10n", "85n"));
    check_failure("power: ratio 25 asked of a clock at 26 fails", power({half}, "10n", "85n"));
    check_failure("power: a stopped output clock fails", power({stopped}, "10n", "85n"));
    check_failure("power: the worst file's clock decides, in either order", power({constant, slow_clock}, "10n", "85n"));
    check_failure("power: the worst file's clock decides, other order", power({slow_clock, constant}, "10n", "85n"));
    check_failure("power: a window of 12.5 reference periods fails", power({constant}, "10n", "88.125n"));
    check_failure("power: a table without the clock fails", power({case_file("supply_300ns.txt")}, "100n", "300n"));
    check_failure("power: the clock is required",
                  {"power", constant, "--current", "i(vdd)", "--vdd", "1.8", "--from", "10n", "--to", "85n",
                   "--ratio", "25"});

    check_failure("power: an empty window fails", power({constant}, "50n", "50n"));
    check_failure("power: a window past the data fails", power({constant}, "50n", "112.5n"));
    check_failure("power: a missing current column fails",
                  {"power", constant, "--current", "i(vcc)", "--vdd", "1.8", "--from", "10n", "--to", "85n",
                   "--clock", "v(clk_out)", "--ratio", "25"});
    check_failure("power: a nan in the table fails", power({case_file("not_a_number.txt")}, "0", "6.25n"));
    check_failure("power: time going backwards fails", power({case_file("backwards_time.txt")}, "0", "6.25n"));
    check_failure("power: a missing file fails", power({constant, (scratch / "absent.txt").string()}, "10n", "85n"));
    check_failure("power: an unreadable option fails", power({constant}, "10x", "85n"));
}

// bands

std::string band_rows(int code, double fmin, double fmax)
{
    // three points with a negative gain, as the varactors give
    std::string rows;
    const double mid = 0.5 * (fmin + fmax) - 0.1 * (fmax - fmin);
    for (const auto& [vctrl, freq] : {std::pair<double, double>{0.4, fmax}, {0.85, mid}, {1.3, fmin}})
        rows += std::to_string(code) + " " + format_number(vctrl) + " " + format_number(freq) +
                " 0.8 0.3e-12 5e-3 50 50\n";
    return rows;
}

void test_bands()
{
    const Run small = run({"bands", case_file("bands_small.txt")});
    check("bands: margins, gap, gain and ranges of the three band table",
          succeeded(small) && near(figure(small, "margin_4g00_pct"), 1.0, 1e-6) &&
              near(figure(small, "margin_4g16_pct"), 0.04 / 4.16 * 100, 1e-6) &&
              near(figure(small, "overlap_min_pct"), -0.04 / 0.13 * 100, 1e-6) &&
              near(figure(small, "tuning_min_pct"), 0.06 / 4.27 * 100, 1e-6) &&
              near(figure(small, "amp_min_v"), 0.78, 1e-9) && near(figure(small, "cvctrl_max_pf"), 0.55, 1e-9),
          describe(small));
    check("bands: oscillator gain is negative with its size",
          near(figure(small, "kvco_min_mhz_per_v"), -0.08e3 / 0.45, 1e-3) &&
              near(figure(small, "kvco_max_mhz_per_v"), -0.03e3 / 0.45, 1e-3),
          describe(small));
    check("bands: tail and amplitude ranges over every band",
          near(figure(small, "tail_min_ma"), 4.80, 1e-9) && near(figure(small, "tail_max_ma"), 5.02, 1e-9) &&
              near(figure(small, "amp_max_v"), 0.88, 1e-9),
          describe(small));
    check("bands: duty of both outputs over the two bands holding a target, band 3 left out",
          near(figure(small, "ck_duty_min_pct"), 48.7, 1e-9) && near(figure(small, "ck_duty_max_pct"), 51.4, 1e-9),
          describe(small));
    check("bands: presets interpolated on the segment that crosses each target",
          figure(small, "preset_4g00_code") == 5 && near(figure(small, "lock_4g00_vctrl_v"), 0.85 + 0.04 / (0.08 / 0.45), 1e-6) &&
              near(figure(small, "kvco_4g00_mhz_per_v"), -0.08e3 / 0.45, 1e-3) && figure(small, "preset_4g16_code") == 4 &&
              near(figure(small, "lock_4g16_vctrl_v"), 0.4 + 0.04 / (0.05 / 0.45), 1e-6) &&
              near(figure(small, "kvco_4g16_mhz_per_v"), -0.05e3 / 0.45, 1e-3),
          describe(small));

    const std::string header = "band vctrl freq amp cvctrl tail dutyp dutyn\n";

    // a band whose frequency rises from 0.4 to 0.85 V gives a positive least gain
    const std::string rising = "8 0.4 3.9e9 0.8 0.3e-12 5e-3 50 50\n8 0.85 3.95e9 0.8 0.3e-12 5e-3 50 50\n"
                               "8 1.3 3.85e9 0.8 0.3e-12 5e-3 50 50\n";
    const Run turned = run({"bands", write_text("bands_rising.txt", header + rising + band_rows(9, 3.8e9, 3.9e9))});
    check("bands: a rising segment gives a positive kvco_max_mhz_per_v and no preset",
          succeeded(turned) && near(figure(turned, "kvco_max_mhz_per_v"), 0.05e3 / 0.45, 1e-3) &&
              std::isnan(figure(turned, "preset_4g00_code")) && turned.out.find("4.00 GHz: no band reaches it") != std::string::npos,
          describe(turned));
    const std::string wide = band_rows(6, 3.92e9, 4.08e9);
    const std::string narrow = band_rows(7, 3.96e9, 4.10e9);
    for (const auto& [name, text] : {std::pair<std::string, std::string>{"wide first", wide + narrow},
                                     {"narrow first", narrow + wide}}) {
        const Run pair = run({"bands", write_text("bands_pair.txt", header + text)});
        check("bands: the better of two bands holding 4.00 GHz, " + name,
              succeeded(pair) && near(figure(pair, "margin_4g00_pct"), 2.0, 1e-6) &&
                  near(figure(pair, "margin_4g16_pct"), -0.06 / 4.16 * 100, 1e-6),
              describe(pair));
        check("bands: the preset nearer VCTRL 0.85 V of two bands, " + name,
              succeeded(pair) && figure(pair, "preset_4g00_code") == 6 &&
                  near(figure(pair, "lock_4g00_vctrl_v"), 0.775, 1e-6) &&
                  near(figure(pair, "kvco_4g00_mhz_per_v"), -0.096e3 / 0.45, 1e-3),
              describe(pair));
    }

    // centres 4.00, 4.10 and 4.20 GHz with overlaps of 20 % and 5 %
    const std::string low = band_rows(2, 3.96e9, 4.04e9);
    const std::string middle = band_rows(1, 4.02e9, 4.18e9);
    const std::string high = band_rows(0, 4.175e9, 4.225e9);
    for (const auto& [name, text] : {std::pair<std::string, std::string>{"rows by code", high + middle + low},
                                     {"rows reversed", low + middle + high}}) {
        const Run three = run({"bands", write_text("bands_three.txt", header + text)});
        check("bands: smallest overlap of two pairs, " + name,
              succeeded(three) && near(figure(three, "overlap_min_pct"), 5.0, 1e-6), describe(three));
    }

    // uneven points as the oscillator bench reads them: ends only, and ends with the grid steps round 4.00 GHz,
    // written out of VCTRL order
    const std::string ends = "10 0.4 4.046e9 0.8 0.3e-12 5e-3 50 50\n10 1.3 3.913e9 0.8 0.3e-12 5e-3 50 50\n";
    const std::string refined = "9 0.4 4.07e9 0.8 0.3e-12 5e-3 50 50\n9 1.3 3.935e9 0.8 0.3e-12 5e-3 50 50\n"
                                "9 0.85 4.0057e9 0.8 0.3e-12 5e-3 50 50\n9 1 3.979e9 0.8 0.3e-12 5e-3 50 50\n";
    for (const auto& [name, text] : {std::pair<std::string, std::string>{"refined band first", refined + ends},
                                     {"ends-only band first", ends + refined}}) {
        const Run uneven = run({"bands", write_text("bands_uneven.txt", header + text)});
        check("bands: uneven points give the preset on the single step that crosses 4.00 GHz, " + name,
              succeeded(uneven) && figure(uneven, "preset_4g00_code") == 9 &&
                  near(figure(uneven, "lock_4g00_vctrl_v"), 0.85 + 0.0057 / (0.0267 / 0.15), 1e-6) &&
                  near(figure(uneven, "kvco_4g00_mhz_per_v"), -26.7 / 0.15, 1e-3),
              describe(uneven));
        check("bands: uneven points give the gain range and margin over every segment, " + name,
              succeeded(uneven) && near(figure(uneven, "kvco_max_mhz_per_v"), -64.3 / 0.45, 1e-3) &&
                  near(figure(uneven, "kvco_min_mhz_per_v"), -26.7 / 0.15, 1e-3) &&
                  near(figure(uneven, "margin_4g00_pct"), 0.065 / 4.00 * 100, 1e-6),
              describe(uneven));
    }
    const std::string repeat = "9 0.85 4.0057e9 0.8 0.3e-12 5e-3 50 50\n";
    check_failure("bands: a repeated VCTRL point fails",
                  {"bands", write_text("bands_repeat.txt", header + refined + repeat + ends)});
    check_failure("bands: a garbled VCTRL fails",
                  {"bands", write_text("bands_garbled.txt", header + ends + "9 0.4 4.07e9 0.8 0.3e-12 5e-3 50 50\n"
                                                                          "9 0.8S 4.0057e9 0.8 0.3e-12 5e-3 50 50\n")});
    check_failure("bands: a band with one VCTRL point fails", {"bands", case_file("bands_one_point.txt")});
    check_failure("bands: a missing cvctrl column fails", {"bands", case_file("bands_no_cvctrl.txt")});
    check_failure("bands: a missing duty column fails",
                  {"bands", write_text("bands_no_duty.txt",
                                       "band vctrl freq amp cvctrl tail dutyp\n5 0.4 4.1e9 0.8 0.3e-12 5e-3 50\n"
                                       "5 0.85 4.0e9 0.8 0.3e-12 5e-3 50\n4 0.4 4.2e9 0.8 0.3e-12 5e-3 50\n"
                                       "4 0.85 4.1e9 0.8 0.3e-12 5e-3 50\n")});
    check_failure("bands: a failed duty measure fails",
                  {"bands", write_text("bands_failed_duty.txt",
                                       header + "5 0.4 4.1e9 0.8 0.3e-12 5e-3 failed 50\n" + band_rows(4, 4.0e9, 4.2e9))});
    check_failure("bands: a duty of 100 % fails",
                  {"bands", write_text("bands_full_duty.txt", header + "5 0.4 4.1e9 0.8 0.3e-12 5e-3 50 100\n"
                                                                       "5 0.85 4.0e9 0.8 0.3e-12 5e-3 50 50\n" +
                                                                       band_rows(4, 4.0e9, 4.2e9))});
    check_failure("bands: a band code of 16 fails",
                  {"bands", write_text("bands_code.txt", header + band_rows(16, 3.9e9, 4.1e9) + low)});
    check_failure("bands: a single band fails", {"bands", write_text("bands_single.txt", header + low)});
    check_failure("bands: a missing file fails", {"bands", (scratch / "absent.txt").string()});
}

// spur

// VCTRL at 0.85 V with tones at fref and 2 fref after a settling part of larger ripple
std::string write_vctrl(const std::string& name, double periods, double offset, double fundamental, double second,
                        double phase, double early)
{
    const double settle = 16 * tref;
    return write_table(name, {"time", "v(vctrl)"}, time_grid(settle + periods * tref, 10e-12), [=](double t) {
        const double first = t < settle ? early : fundamental;
        return std::vector<double>{offset + first * std::sin(2 * pi * t / tref + phase) +
                                   second * std::sin(4 * pi * t / tref + 0.7)};
    });
}

void test_spur()
{
    auto spur = [](const std::string& file, std::vector<std::string> more) {
        std::vector<std::string> args{"spur", file, "--col", "v(vctrl)", "--fref", "160e6", "--kvco", "-210e6"};
        args.insert(args.end(), more.begin(), more.end());
        return args;
    };

    // 1 mV at fref with 210 MHz/V: 210e6 * 1e-3 / 320e6 is -63.66 dBc
    const double known = 20 * std::log10(210e6 * 1e-3 / (2 * 160e6));
    const auto sine = write_vctrl("spur_1mv.txt", 40, 0.85, 1e-3, 0, 0.3, 1e-3);
    const Run base = run(spur(sine, {}));
    check("spur: 1 mV at 160 MHz with minus 210 MHz/V is minus 63.66 dBc",
          succeeded(base) && near(figure(base, "spur_dbc"), known, 0.02) &&
              near(figure(base, "ripple_mv"), 2, 0.01),
          describe(base));

    const Run positive = run({"spur", sine, "--col", "v(vctrl)", "--fref", "160meg", "--kvco", "210e6"});
    check("spur: the sign of the gain does not matter",
          succeeded(positive) && near(figure(positive, "spur_dbc"), known, 0.02), describe(positive));

    const auto shifted = write_vctrl("spur_offset.txt", 40, 0.25, 1e-3, 0, 1.9, 1e-3);
    const Run offset = run(spur(shifted, {}));
    check("spur: a DC offset and the tone's phase do not count",
          succeeded(offset) && near(figure(offset, "spur_dbc"), known, 0.02), describe(offset));

    const auto second = write_vctrl("spur_second.txt", 40, 0.85, 0, 5e-3, 0, 0);
    const Run harmonic = run(spur(second, {}));
    check("spur: 5 mV at 320 MHz alone reads below minus 100 dBc",
          succeeded(harmonic) && figure(harmonic, "spur_dbc") < -100 && near(figure(harmonic, "ripple_mv"), 10, 0.01),
          describe(harmonic));

    const auto mixed = write_vctrl("spur_mixed.txt", 40, 0.85, 1e-3, 3e-3, 0.3, 1e-3);
    const Run both = run(spur(mixed, {}));
    check("spur: 3 mV at 320 MHz beside 1 mV at 160 MHz leaves minus 63.66 dBc",
          succeeded(both) && near(figure(both, "spur_dbc"), known, 0.02), describe(both));

    // 4 mV while settling, 1 mV over the last 32 periods
    const auto settling = write_vctrl("spur_settling.txt", 32, 0.85, 1e-3, 0, 0.3, 4e-3);
    const Run last = run(spur(settling, {}));
    check("spur: only the last 32 periods count",
          succeeded(last) && near(figure(last, "spur_dbc"), known, 0.02), describe(last));
    const Run longer = run(spur(settling, {"--cycles", "44"}));
    check("spur: a 44 period window takes in the settling ripple",
          succeeded(longer) && figure(longer, "spur_dbc") > known + 3, describe(longer));

    const auto coarse =
        write_table("spur_coarse.txt", {"time", "v(vctrl)"}, time_grid(40 * tref, tref / 8),
                    [](double t) { return std::vector<double>{0.85 + 1e-3 * std::sin(2 * pi * t / tref)}; });

    check_failure("spur: 32 periods asked of a 20 period record fails",
                  spur(write_vctrl("spur_short.txt", 4, 0.85, 1e-3, 0, 0, 1e-3), {}));
    check_failure("spur: steps of an eighth of a period fail", spur(coarse, {}));
    check_failure("spur: a missing VCTRL column fails", spur(case_file("bands_small.txt"), {}));
    check_failure("spur: a garbled number fails", spur(case_file("garbled_number.txt"), {}));
    check_failure("spur: a row with a missing field fails", spur(case_file("garbled_fields.txt"), {}));
    check_failure("spur: a missing file fails", spur((scratch / "absent.txt").string(), {}));
    check_failure("spur: a VCTRL flat to the simulator's resolution fails",
                  spur(write_vctrl("spur_flat.txt", 40, 0.85, 0, 0, 0, 0), {}));
    check_failure("spur: the gain is required",
                  {"spur", sine, "--col", "v(vctrl)", "--fref", "160e6"});
    check_failure("spur: a zero gain fails", {"spur", sine, "--col", "v(vctrl)", "--fref", "160e6", "--kvco", "0"});
}

// pulses

const double tgate = 1 / 4.16e9;

// level through alternating rising and falling edges, each a linear ramp centred on its time
double edge_train(double t, const std::vector<double>& edges, double rise, bool start_high = false)
{
    const auto after = std::upper_bound(edges.begin(), edges.end(), t + rise / 2);
    if (after == edges.begin())
        return start_high ? 1.8 : 0;
    const std::size_t k = after - edges.begin() - 1;
    const bool high = (k % 2 == 0) != start_high;
    const double settled = high ? 1.8 : 0;
    if (t >= edges[k] + rise / 2)
        return settled;
    const double fraction = (t - edges[k] + rise / 2) / rise;
    return high ? 1.8 * fraction : 1.8 * (1 - fraction);
}

struct GatedClock {
    std::vector<double> enable{5.013e-9, 12.371e-9, 17.2e-9, 24.5e-9};
    std::vector<double> clear{2e-9};
    std::vector<double> output;
    int clock_periods = 110;
    double duty = 0.5;
    std::map<int, double> duty_of;

    double clock_edge(int k) const { return 0.5e-9 + k * tgate + 10e-12; }

    // clock phase of a time, as the measurement counts it from the rising crossings
    static double phase(double t) { const double p = (t - 0.51e-9) / tgate; return p - std::floor(p); }

    // rising and falling output edges 150 ps after the clock, from the third clock edge after each opening
    // to the second after each closing
    GatedClock() { build(); }

    void build()
    {
        output.clear();
        for (std::size_t w = 0; w + 1 < enable.size(); w += 2) {
            const int first = static_cast<int>(std::ceil((enable[w] - clock_edge(0)) / tgate)) + 2;
            const int last = static_cast<int>(std::floor((enable[w + 1] - clock_edge(0)) / tgate)) + 2;
            for (int k = first; k <= last; ++k) {
                output.push_back(clock_edge(k) + 150e-12);
                output.push_back(clock_edge(k) + 150e-12 + tgate / 2);
            }
        }
    }

    // index of the first rising output edge at or after t
    std::size_t pulse_after(double t) const
    {
        std::size_t k = 0;
        while (output[k] < t)
            k += 2;
        return k;
    }

    void insert(double from, double to)
    {
        output.push_back(from);
        output.push_back(to);
        std::sort(output.begin(), output.end());
    }

    std::string write(const std::string& name) const
    {
        const double stop = clock_edge(clock_periods) - 10e-12 + tgate / 4;
        return write_table(name, {"time", "v(ck)", "v(clk_out)", "v(out_en)", "v(clear)"}, time_grid(28e-9, 4e-12),
                           [&](double t) {
                               const int k = static_cast<int>(std::floor((t - 0.5e-9) / tgate));
                               const double high = duty_of.count(k) ? duty_of.at(k) : duty;
                               const double clock =
                                   t < stop && t >= 0.5e-9 ? pulse(t, 0.5e-9 + k * tgate, 20e-12, high * tgate) : 0;
                               return std::vector<double>{clock, edge_train(t, output, 20e-12),
                                                          edge_train(t, enable, 100e-12),
                                                          edge_train(t, clear, 100e-12, true)};
                           });
    }
};

void test_pulses()
{
    auto pulses = [](const std::string& file, std::vector<std::string> more) {
        std::vector<std::string> args{"pulses", file, "--clock", "v(ck)", "--out", "v(clk_out)",
                                      "--enable", "v(out_en)"};
        args.insert(args.end(), more.begin(), more.end());
        return args;
    };
    auto pulse_figures = [](const Run& result, double shortest, double high, double low, double extra) {
        return succeeded(result) && near(figure(result, "min_pulse_pct"), shortest, 0.02) &&
               near(figure(result, "min_high_pct"), high, 0.02) && near(figure(result, "min_low_pct"), low, 0.02) &&
               figure(result, "extra_edges") == extra;
    };

    const GatedClock clean;
    const auto clean_file = clean.write("gate_clean.txt");
    const Run clean_run = run(pulses(clean_file, {"--clear", "v(clear)"}));
    check("pulses: a clean 4.16 GHz gate gives 50 % pulses and no extra edge",
          pulse_figures(clean_run, 50, 50, 50, 0) &&
              figure(clean_run, "output_edges") == static_cast<double>(clean.output.size()),
          describe(clean_run));

    const double enable_gap = std::max(std::abs(GatedClock::phase(5.013e-9) - GatedClock::phase(17.2e-9)),
                                       1 - std::abs(GatedClock::phase(5.013e-9) - GatedClock::phase(17.2e-9)));
    const double disable_gap = std::max(std::abs(GatedClock::phase(12.371e-9) - GatedClock::phase(24.5e-9)),
                                        1 - std::abs(GatedClock::phase(12.371e-9) - GatedClock::phase(24.5e-9)));
    check("pulses: two enables and two disables with their phase gaps, a 50 % clock",
          succeeded(clean_run) && figure(clean_run, "enables") == 2 && figure(clean_run, "disables") == 2 &&
              near(figure(clean_run, "enable_gap_pct"), enable_gap * 100, 0.05) &&
              near(figure(clean_run, "disable_gap_pct"), disable_gap * 100, 0.05) &&
              near(figure(clean_run, "ck_duty_min_pct"), 50, 0.05) && near(figure(clean_run, "ck_duty_max_pct"), 50, 0.05),
          describe(clean_run));

    // four openings a quarter period apart, closings 0.37 period after each
    GatedClock sweep;
    sweep.enable.clear();
    for (int w = 0; w < 4; ++w) {
        const double opening = sweep.clock_edge(8 + 20 * w) + (0.1 + 0.25 * w) * tgate;
        sweep.enable.push_back(opening);
        sweep.enable.push_back(opening + 10.37 * tgate);
    }
    sweep.build();
    const Run sweep_run = run(pulses(sweep.write("gate_sweep.txt"), {}));
    check("pulses: four enables and disables a quarter period apart leave 25 % gaps",
          succeeded(sweep_run) && figure(sweep_run, "enables") == 4 && figure(sweep_run, "disables") == 4 &&
              near(figure(sweep_run, "enable_gap_pct"), 25, 0.05) && near(figure(sweep_run, "disable_gap_pct"), 25, 0.05) &&
              figure(sweep_run, "extra_edges") == 0,
          describe(sweep_run));

    // clock duty: 45 % throughout, then one 40 % and one 56 % period in both orders
    GatedClock narrow;
    narrow.duty = 0.45;
    const Run narrow_run = run(pulses(narrow.write("gate_narrow.txt"), {}));
    check("pulses: a 45 % clock reads 45 % at both ends of the duty range",
          succeeded(narrow_run) && near(figure(narrow_run, "ck_duty_min_pct"), 45, 0.05) &&
              near(figure(narrow_run, "ck_duty_max_pct"), 45, 0.05),
          describe(narrow_run));
    for (bool short_first : {true, false}) {
        GatedClock uneven;
        uneven.duty_of[short_first ? 30 : 60] = 0.40;
        uneven.duty_of[short_first ? 60 : 30] = 0.56;
        const Run uneven_run = run(pulses(uneven.write("gate_uneven.txt"), {}));
        check(std::string("pulses: a 40 % and a 56 % clock period give the duty range, ") +
                  (short_first ? "short first" : "long first"),
              succeeded(uneven_run) && near(figure(uneven_run, "ck_duty_min_pct"), 40, 0.05) &&
                  near(figure(uneven_run, "ck_duty_max_pct"), 56, 0.05),
              describe(uneven_run));
    }
    check_failure("pulses: a missing clock column fails",
                  {"pulses", clean.write("gate_clean.txt"), "--clock", "v(ckn)", "--out", "v(clk_out)", "--enable", "v(out_en)"});

    // the first high pulse of the second opening starts 48 ps late
    GatedClock runt;
    runt.output[runt.pulse_after(17.2e-9)] += 0.2 * tgate;
    const Run runt_run = run(pulses(runt.write("gate_runt.txt"), {}));
    check("pulses: a 30 % first high pulse reads 30 % high, 50 % low",
          pulse_figures(runt_run, 30, 30, 50, 0), describe(runt_run));

    // a 25 % low pulse and a 35 % high pulse inside the runs, in both orders
    for (bool low_first : {true, false}) {
        GatedClock both;
        const std::size_t first = both.pulse_after(5.013e-9) + 10;
        const std::size_t second = both.pulse_after(17.2e-9) + 10;
        both.output[(low_first ? first : second) + 1] += 0.25 * tgate;
        both.output[low_first ? second : first] += 0.15 * tgate;
        const Run pair = run(pulses(both.write("gate_both.txt"), {}));
        check(std::string("pulses: the worst of a 25 % low and a 35 % high pulse, ") +
                  (low_first ? "low first" : "high first"),
              pulse_figures(pair, 25, 35, 25, 0), describe(pair));
    }

    GatedClock glitch;
    glitch.insert(14.8e-9, 14.86e-9);
    const Run glitch_run = run(pulses(glitch.write("gate_glitch.txt"), {}));
    check("pulses: a 60 ps glitch while closed is two extra edges and a 25 % pulse",
          pulse_figures(glitch_run, 60e-12 / tgate * 100, 60e-12 / tgate * 100, 50, 2) &&
              figure(glitch_run, "output_edges") == static_cast<double>(clean.output.size() + 2),
          describe(glitch_run));

    GatedClock split;
    const double split_at = split.output[split.pulse_after(17.2e-9) + 20];
    split.insert(split_at + 40e-12, split_at + 70e-12);
    const Run split_run = run(pulses(split.write("gate_split.txt"), {}));
    check("pulses: a high pulse split while open is two extra edges",
          succeeded(split_run) && figure(split_run, "extra_edges") == 2 &&
              near(figure(split_run, "min_low_pct"), 30e-12 / tgate * 100, 0.02),
          describe(split_run));

    GatedClock swallowed;
    const std::size_t gone = swallowed.pulse_after(5.013e-9) + 12;
    swallowed.output.erase(swallowed.output.begin() + gone, swallowed.output.begin() + gone + 2);
    const Run swallowed_run = run(pulses(swallowed.write("gate_swallowed.txt"), {}));
    check("pulses: a swallowed pulse while open is two unmatched edges",
          succeeded(swallowed_run) && figure(swallowed_run, "extra_edges") == 2, describe(swallowed_run));

    // the first opening runs 12 periods past its closing, 4 beyond the allowance of 8
    GatedClock late;
    const double closing = late.enable[1];
    const std::size_t stop = late.pulse_after(closing + 2 * tgate + 150e-12);
    std::vector<double> longer(late.output.begin(), late.output.begin() + stop);
    for (double edge = late.output[stop - 2] + tgate; edge < closing + 12 * tgate; edge += tgate) {
        longer.push_back(edge);
        longer.push_back(edge + tgate / 2);
    }
    int beyond = 0;
    for (double edge : longer)
        beyond += edge > closing + 8 * tgate;
    longer.insert(longer.end(), late.output.begin() + stop, late.output.end());
    late.output = longer;
    const auto late_file = late.write("gate_late.txt");
    const Run late_run = run(pulses(late_file, {}));
    const Run allowed_run = run(pulses(late_file, {"--settle", "14"}));
    check("pulses: edges later than 8 periods after the closing are extra",
          beyond == 8 && succeeded(late_run) && figure(late_run, "extra_edges") == beyond, describe(late_run));
    check("pulses: a 14 period allowance takes them in", pulse_figures(allowed_run, 50, 50, 50, 0),
          describe(allowed_run));

    // the enable rises while clear still holds the gate
    GatedClock cleared;
    cleared.enable.front() = 1e-9;
    cleared.clear.front() = 5.013e-9;
    const auto cleared_file = cleared.write("gate_cleared.txt");
    const Run cleared_run = run(pulses(cleared_file, {"--clear", "v(clear)"}));
    check("pulses: the gate opens when clear falls after the enable", pulse_figures(cleared_run, 50, 50, 50, 0),
          describe(cleared_run));
    check_failure("pulses: without clear the output starts too late", pulses(cleared_file, {}));

    GatedClock short_run;
    short_run.clock_periods = 9;
    check_failure("pulses: a clock of 9 periods fails", pulses(short_run.write("gate_short.txt"), {}));
    GatedClock idle;
    idle.output.clear();
    check_failure("pulses: an output without edges fails", pulses(idle.write("gate_idle.txt"), {}));
    GatedClock stuck;
    stuck.enable.clear();
    check_failure("pulses: an enable that never moves fails", pulses(stuck.write("gate_stuck.txt"), {}));

    std::ifstream source(clean_file);
    std::stringstream text;
    text << source.rdbuf();
    std::string lines = text.str();
    std::string number = lines;
    const auto row = lines.find('\n', lines.size() / 2) + 1;
    number.replace(lines.find(' ', row + 2) - 3, 1, "o");
    std::string fields = lines;
    fields.erase(lines.find(' ', row + 2), lines.find(' ', lines.find(' ', row + 2) + 2) - lines.find(' ', row + 2));

    check_failure("pulses: a garbled number fails", pulses(write_text("gate_number.txt", number), {}));
    check_failure("pulses: a row with a missing field fails", pulses(write_text("gate_fields.txt", fields), {}));
    check_failure("pulses: a missing output column fails",
                  {"pulses", clean_file, "--clock", "v(ck)", "--out", "v(out)", "--enable", "v(out_en)"});
    check_failure("pulses: a missing clear column fails", pulses(clean_file, {"--clear", "v(reset)"}));
    check_failure("pulses: the enable is required", {"pulses", clean_file, "--clock", "v(ck)", "--out", "v(clk_out)"});
    check_failure("pulses: a missing file fails", pulses((scratch / "absent.txt").string(), {}));
}

void test_cli()
{
    check_failure("cli: an unknown command fails", {"phase"});
    check_failure("cli: an unknown option fails",
                  {"edges", case_file("bands_small.txt"), "--col", "freq", "--threshold", "4e9", "--rising"});
    const Run nothing = run({});
    check("cli: no arguments fails with the usage", nothing.status != 0 && nothing.out.empty() && !nothing.err.empty());
    const Run help = run({"help"});
    check("cli: the usage has no figure-like line", succeeded(help) && help.figures.empty(), describe(help));
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: test_measure CASES_DIR\n";
        return 2;
    }
    cases = argv[1];

    char pattern[] = "/tmp/golvane-measure-XXXXXX";
    if (!mkdtemp(pattern)) {
        std::cerr << "test_measure: cannot make a scratch folder\n";
        return 2;
    }
    scratch = pattern;

    test_edges();
    test_lock();
    test_correction();
    test_divider();
    test_power();
    test_bands();
    test_spur();
    test_pulses();
    test_cli();

    fs::remove_all(scratch);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
