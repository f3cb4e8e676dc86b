#include "commands.hpp"

#include "figures.hpp"
#include "signal.hpp"
#include "table.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace {

const char* usage =
    "usage: golvane-measure COMMAND ...\n"
    "  edges FILE --col NAME --threshold V [--falling]\n"
    "  frequency FILE --col NAME --threshold V [--cycles N]      (N 20)\n"
    "  bands FILE                               (columns band vctrl freq amp cvctrl tail dutyp dutyn)\n"
    "  divider LIST [--in NAME] [--out NAME] [--threshold V] [--out-threshold V] [--skip K]\n"
    "                                                            (v(tp,tn) v(div) 0 0.9 2)\n"
    "  lock FILE ... --ref NAME --div NAME --vctrl NAME --threshold V [--clock NAME --ratio M[,M...]]\n"
    "       [--fref HZ] [--cycles N] [--sequence OUT]               (fref 160e6, N 32)\n"
    "  correction FILE ... --ref NAME --div NAME --vctrl NAME --tank NAME --threshold V --from T[,T...]\n"
    "       --ratio M[,M...] [--tank-threshold V] [--fref HZ] [--cycles N] [--sequence OUT]\n"
    "                                                            (tank threshold 0, fref 160e6, N 10)\n"
    "  power FILE ... --current NAME --vdd V --from T --to T --clock NAME --ratio M[,M...]\n"
    "       [--threshold V] [--fref HZ]                             (threshold vdd/2, fref 160e6)\n"
    "  spur FILE --col NAME --fref HZ --kvco HZ_PER_V [--cycles N] (N 32)\n"
    "  pulses FILE --clock NAME --out NAME --enable NAME [--clear NAME] [--threshold V] [--settle N]\n"
    "                                                            (threshold mid-swing of the enable, N 8)\n"
    "Tables are ngspice wrdata output with wr_singlescale and wr_vecnames. A divider LIST holds lines\n"
    "'fin_hz ratio datafile [from to]', with data files relative to the list's folder, and ratio change runs\n"
    "as 'change fin_hz first_ratio datafile time ratio ... [to time]'. A point with a window is judged on the whole\n"
    "periods inside it, at least two, and one without on those after the first K, at least three.\n";

// SPICE scale suffixes are accepted on the command line, never in tables. The suffix becomes an exponent
// before conversion, so that 300n reads exactly as the 3.00000000e-07 that wrdata writes.
double option_value(const std::string& text, const std::string& where)
{
    static const std::vector<std::pair<std::string, std::string>> scales = {
        {"meg", "e6"}, {"f", "e-15"}, {"p", "e-12"}, {"n", "e-9"}, {"u", "e-6"},
        {"m", "e-3"},  {"k", "e3"},   {"g", "e9"},   {"t", "e12"}};

    std::string lower = text;
    for (char& c : lower)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    for (const auto& [suffix, exponent] : scales) {
        if (lower.size() <= suffix.size() || lower.compare(lower.size() - suffix.size(), suffix.size(), suffix) != 0)
            continue;
        const std::string mantissa = text.substr(0, text.size() - suffix.size());
        if (mantissa.find_first_of("eE") != std::string::npos)
            throw MeasureError(where + ": cannot read '" + text + "' as a number");
        return parse_number(mantissa + exponent, where);
    }
    return parse_number(text, where);
}

struct Options {
    std::vector<std::string> files;
    std::map<std::string, std::string> values;
    std::set<std::string> flags;

    bool has(const std::string& name) const { return values.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        auto found = values.find(name);
        if (found == values.end())
            throw MeasureError("option --" + name + " is required");
        return found->second;
    }

    std::string text(const std::string& name, const std::string& fallback) const
    {
        return has(name) ? text(name) : fallback;
    }

    double number(const std::string& name) const { return option_value(text(name), "option --" + name); }

    double number(const std::string& name, double fallback) const { return has(name) ? number(name) : fallback; }

    int count(const std::string& name, int fallback, int least) const
    {
        if (!has(name))
            return fallback;
        const double value = number(name);
        if (value < least || value > 1e6 || value != static_cast<int>(value))
            throw MeasureError("option --" + name + " needs a whole number of at least " + std::to_string(least));
        return static_cast<int>(value);
    }
};

Options parse_options(const std::vector<std::string>& args, const std::set<std::string>& valued,
                      const std::set<std::string>& switches)
{
    Options options;
    for (std::size_t k = 1; k < args.size(); ++k) {
        const std::string& arg = args[k];
        if (arg.rfind("--", 0) != 0) {
            options.files.push_back(arg);
            continue;
        }

        const std::string name = arg.substr(2);
        if (switches.count(name)) {
            options.flags.insert(name);
        } else if (valued.count(name)) {
            if (k + 1 >= args.size())
                throw MeasureError("option " + arg + " needs a value");
            options.values[name] = args[++k];
        } else {
            throw MeasureError("unknown option " + arg + " for " + args[0]);
        }
    }
    return options;
}

void need_files(const Options& options, const std::string& command, bool several)
{
    if (options.files.empty())
        throw MeasureError(command + " needs a file");
    if (!several && options.files.size() > 1)
        throw MeasureError(command + " takes one file");
}

// figures are rounded to a stated resolution, so that a zero reads 0 rather than 5e-11 of interpolation noise,
// which sign-off could take for a value missing its unit prefix
void figure(std::ostream& out, const char* name, double value, double resolution = 0)
{
    if (resolution > 0)
        value = std::round(value / resolution) * resolution + 0.0;
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    out << name << " = " << text << "\n";
}

std::string fixed(double value, int digits)
{
    char text[48];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::vector<double> edges_of(const Table& table, const std::string& name, double threshold, Edge edge,
                             std::size_t least)
{
    const auto found = crossings(table.time(), table.column(name), threshold, edge);
    if (found.size() < least)
        throw MeasureError(table.path + ": " + std::to_string(found.size()) + " crossings of " + name + " at " +
                           format_number(threshold) + " V, " + std::to_string(least) + " needed");
    return found;
}

// edges

void edges_command(const std::vector<std::string>& args, std::ostream& out)
{
    const auto options = parse_options(args, {"col", "threshold"}, {"falling"});
    need_files(options, "edges", false);
    const Table table = read_table(options.files.front());
    const Edge edge = options.flags.count("falling") ? Edge::falling : Edge::rising;

    for (double time : edges_of(table, options.text("col"), options.number("threshold"), edge, 1)) {
        char text[32];
        std::snprintf(text, sizeof text, "%.12e", time);
        out << text << "\n";
    }
}

// frequency

void frequency_command(const std::vector<std::string>& args, std::ostream& out)
{
    const auto options = parse_options(args, {"col", "threshold", "cycles"}, {});
    need_files(options, "frequency", false);
    const Table table = read_table(options.files.front());
    const int cycles = options.count("cycles", 20, 1);

    const auto rising = edges_of(table, options.text("col"), options.number("threshold"), Edge::rising, cycles + 1);
    const double period = mean_period(rising, cycles);

    out << "frequency over the last " << cycles << " periods of " << options.text("col") << "\n";
    figure(out, "freq_hz", 1 / period);
    figure(out, "period_s", period);
}

// bands

void bands_command(const std::vector<std::string>& args, std::ostream& out)
{
    const auto options = parse_options(args, {}, {});
    need_files(options, "bands", false);
    const auto bands = collect_bands(read_table(options.files.front()));

    double kvco_min = bands.front().slopes.front();
    double kvco_max = kvco_min;
    double amp_min = bands.front().amp_min;
    double amp_max = bands.front().amp_max;
    double cvctrl_max = bands.front().cvctrl_max;
    double tuning_min = bands.front().tuning_pct();
    double tail_min = bands.front().tail_min;
    double tail_max = bands.front().tail_max;
    for (const auto& band : bands) {
        out << "band " << band.code << ": fmin " << fixed(band.fmin / 1e9, 4) << " GHz, fmax "
            << fixed(band.fmax / 1e9, 4) << " GHz, centre " << fixed(band.centre / 1e9, 4) << " GHz, tuning "
            << fixed(band.tuning_pct(), 2) << " %, amp " << fixed(band.amp_min, 3) << " to " << fixed(band.amp_max, 3)
            << " V, tail " << fixed(band.tail_min * 1e3, 3) << " to " << fixed(band.tail_max * 1e3, 3)
            << " mA, duty " << fixed(band.duty_min, 2) << " to "
            << fixed(band.duty_max, 2) << " %, cvctrl " << fixed(band.cvctrl_min * 1e12, 3) << " to "
            << fixed(band.cvctrl_max * 1e12, 3) << " pF, df/dVCTRL MHz/V";
        for (double slope : band.slopes) {
            out << " " << fixed(slope / 1e6, 1);
            kvco_min = std::min(kvco_min, slope);
            kvco_max = std::max(kvco_max, slope);
        }
        out << "\n";
        amp_min = std::min(amp_min, band.amp_min);
        amp_max = std::max(amp_max, band.amp_max);
        cvctrl_max = std::max(cvctrl_max, band.cvctrl_max);
        tuning_min = std::min(tuning_min, band.tuning_pct());
        tail_min = std::min(tail_min, band.tail_min);
        tail_max = std::max(tail_max, band.tail_max);
    }

    // duty over the bands that the loop can use for either target
    double duty_min = 100;
    double duty_max = 0;
    for (double target : {4.00e9, 4.16e9}) {
        for (const Band* band : bands_near(bands, target)) {
            duty_min = std::min(duty_min, band->duty_min);
            duty_max = std::max(duty_max, band->duty_max);
        }
    }

    // presets: the band holding each target nearest VCTRL 0.85 V
    struct Target {
        double hz;
        const char* code;
        const char* vctrl;
        const char* gain;
    };
    const Target targets[] = {{4.00e9, "preset_4g00_code", "lock_4g00_vctrl_v", "kvco_4g00_mhz_per_v"},
                              {4.16e9, "preset_4g16_code", "lock_4g16_vctrl_v", "kvco_4g16_mhz_per_v"}};
    std::vector<std::pair<const Target*, Preset>> presets;
    for (const auto& target : targets) {
        Preset preset;
        if (find_preset(bands, target.hz, 0.85, preset)) {
            out << fixed(target.hz / 1e9, 2) << " GHz: band " << preset.code << " at VCTRL "
                << fixed(preset.vctrl, 3) << " V, gain " << fixed(preset.gain / 1e6, 1) << " MHz/V\n";
            presets.emplace_back(&target, preset);
        } else {
            out << fixed(target.hz / 1e9, 2) << " GHz: no band reaches it\n";
        }
    }

    figure(out, "margin_4g00_pct", target_margin_pct(bands, 4.00e9), 1e-6);
    figure(out, "margin_4g16_pct", target_margin_pct(bands, 4.16e9), 1e-6);
    figure(out, "overlap_min_pct", overlap_min_pct(bands), 1e-6);
    figure(out, "kvco_min_mhz_per_v", kvco_min / 1e6, 1e-4);
    figure(out, "kvco_max_mhz_per_v", kvco_max / 1e6, 1e-4);
    figure(out, "amp_min_v", amp_min, 1e-6);
    figure(out, "amp_max_v", amp_max, 1e-6);
    figure(out, "cvctrl_max_pf", cvctrl_max * 1e12, 1e-6);
    figure(out, "tuning_min_pct", tuning_min, 1e-6);
    figure(out, "tail_min_ma", tail_min * 1e3, 1e-6);
    figure(out, "tail_max_ma", tail_max * 1e3, 1e-6);
    figure(out, "ck_duty_min_pct", duty_min, 1e-6);
    figure(out, "ck_duty_max_pct", duty_max, 1e-6);
    for (const auto& [target, preset] : presets) {
        figure(out, target->code, preset.code);
        figure(out, target->vctrl, preset.vctrl, 1e-6);
        figure(out, target->gain, preset.gain / 1e6, 1e-4);
    }
}

// divider

// a change line is 'change fin_hz first_ratio datafile time ratio ... [to time]', one time and ratio for each
// step, and judges the periods that end by its 'to' time
void ratio_change(std::vector<std::string> fields, const std::string& where,
                  const std::filesystem::path& folder, const std::string& input, const std::string& output,
                  double input_threshold, double output_threshold, int skip, bool& ok, bool& judged,
                  std::ostream& out)
{
    double end = 0;
    if (fields.size() >= 8 && fields[fields.size() - 2] == "to") {
        end = parse_number(fields.back(), where);
        fields.resize(fields.size() - 2);
    }
    if (fields.size() < 6 || fields.size() % 2 != 0)
        throw MeasureError(where + ": expected 'change fin_hz first_ratio datafile time ratio ... [to time]'");
    const double fin = parse_number(fields[1], where);
    const double first = parse_number(fields[2], where);
    if (!(fin > 0) || first != static_cast<int>(first) || first < 1)
        throw MeasureError(where + ": bad frequency or ratio");
    std::vector<RatioStep> steps;
    for (std::size_t k = 4; k < fields.size(); k += 2) {
        RatioStep step;
        step.time = parse_number(fields[k], where);
        const double ratio = parse_number(fields[k + 1], where);
        if (ratio != static_cast<int>(ratio) || ratio < 1)
            throw MeasureError(where + ": bad ratio");
        step.ratio = static_cast<int>(ratio);
        steps.push_back(step);
    }
    if (end != 0 && !(end > steps.back().time))
        throw MeasureError(where + ": the run ends before its last step");

    std::filesystem::path data(fields[3]);
    if (data.is_relative())
        data = folder / data;
    const Table table = read_table(data.string());
    const auto& time = table.time();
    const auto input_edges = crossings(time, table.column(input), input_threshold, Edge::rising);
    auto div_edges = crossings(time, table.column(output), output_threshold, Edge::rising);
    if (end != 0)
        div_edges.erase(std::upper_bound(div_edges.begin(), div_edges.end(), end), div_edges.end());
    // a divider that does not count leaves the run unjudged, and the figure unprinted
    std::vector<ChangePeriod> periods;
    try {
        periods = judge_ratio_change(input_edges, div_edges, skip, static_cast<int>(first), steps);
    } catch (const MeasureError& error) {
        out << "ratio change at " << fixed(fin / 1e9, 4) << " GHz: not judged, " << error.what() << "\n";
        judged = false;
        return;
    }

    // each step with the counts from its own period up to the next step
    for (std::size_t s = 0; s < steps.size(); ++s) {
        auto held = std::find_if(periods.begin(), periods.end(),
                                 [s](const ChangePeriod& period) { return period.step == static_cast<int>(s); });
        const double phase = (steps[s].time - held->start) / (held->end - held->start);
        bool pass = true;
        std::string counts;
        for (auto period = held; period != periods.end() && (period == held || period->step < 0); ++period) {
            pass = pass && period->pass;
            counts += " " + std::to_string(period->count);
        }
        out << "ratio change at " << fixed(fin / 1e9, 4) << " GHz, " << held->before << " to " << steps[s].ratio
            << " at " << fixed(steps[s].time * 1e9, 3) << " ns, phase " << fixed(phase, 2)
            << " of its divider period: " << (pass ? "pass" : "FAIL") << ", counts" << counts << "\n";
    }
    for (const auto& period : periods)
        ok = ok && period.pass;
}

void divider_command(const std::vector<std::string>& args, std::ostream& out)
{
    const auto options = parse_options(args, {"in", "out", "threshold", "out-threshold", "skip"}, {});
    need_files(options, "divider", false);
    const std::string input = options.text("in", "v(tp,tn)");
    const std::string output = options.text("out", "v(div)");
    const double input_threshold = options.number("threshold", 0);
    const double output_threshold = options.number("out-threshold", 0.9);
    const int skip = options.count("skip", 2, 0);

    const std::string list = options.files.front();
    std::ifstream in(list);
    if (!in)
        throw MeasureError(list + ": cannot open");
    const auto folder = std::filesystem::path(list).parent_path();

    std::vector<DividerPoint> points;
    int changes = 0;
    bool changes_ok = true;
    bool changes_judged = true;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream stream(line);
        std::vector<std::string> fields;
        std::string field;
        while (stream >> field)
            fields.push_back(field);
        if (fields.empty() || fields.front().front() == '#')
            continue;

        const std::string where = list + " line " + std::to_string(number);
        if (fields.front() == "change") {
            ratio_change(fields, where, folder, input, output, input_threshold, output_threshold, skip,
                         changes_ok, changes_judged, out);
            ++changes;
            continue;
        }
        if (fields.size() != 3 && fields.size() != 5)
            throw MeasureError(where + ": expected 'fin_hz ratio datafile [from to]'");
        DividerPoint point;
        point.fin = parse_number(fields[0], where);
        const double ratio = parse_number(fields[1], where);
        if (!(point.fin > 0) || ratio != static_cast<int>(ratio) || ratio < 1)
            throw MeasureError(where + ": bad frequency or ratio");
        point.ratio = static_cast<int>(ratio);

        std::filesystem::path data(fields[2]);
        if (data.is_relative())
            data = folder / data;
        const Table table = read_table(data.string());
        const auto& time = table.time();
        const auto input_edges = crossings(time, table.column(input), input_threshold, Edge::rising);
        const auto div_edges = crossings(time, table.column(output), output_threshold, Edge::rising);

        // a window is one step of a swept run, judged on two whole periods after the one holding its start
        std::vector<int> counts;
        std::string window;
        if (fields.size() == 5) {
            const double from = parse_number(fields[3], where);
            const double to = parse_number(fields[4], where);
            if (!(to > from) || from < 0)
                throw MeasureError(where + ": bad window");
            counts = divider_counts_within(input_edges, div_edges, from, to);
            point.pass = divider_pass(counts, point.ratio, 2);
            window = " from " + fixed(from * 1e9, 3) + " to " + fixed(to * 1e9, 3) + " ns";
        } else {
            counts = divider_counts(input_edges, div_edges, skip);
            point.pass = divider_pass(counts, point.ratio);
        }
        points.push_back(point);

        out << "divider fin " << fixed(point.fin / 1e9, 4) << " GHz ratio " << point.ratio << window << ": "
            << (point.pass ? "pass" : "FAIL") << ", " << counts.size() << " periods, counts";
        for (int count : counts)
            out << " " << count;
        out << "\n";
    }
    if (points.empty())
        throw MeasureError(list + ": no divider runs listed");

    const double fmax = divider_fmax(points);
    if (fmax <= 0)
        throw MeasureError(list + ": the divider fails at the lowest swept frequency");
    figure(out, "fmax_ghz", fmax / 1e9, 1e-6);
    if (changes > 0 && changes_judged)
        figure(out, "ratio_change_ok", changes_ok ? 1 : 0);
}

// lock

// one ratio for every file, or one for each in order
std::vector<int> ratios_for(const Options& options, std::size_t files)
{
    std::vector<int> ratios;
    std::stringstream list(options.text("ratio"));
    for (std::string item; std::getline(list, item, ',');) {
        const double value = option_value(item, "option --ratio");
        if (value < 1 || value > 1000 || value != static_cast<int>(value))
            throw MeasureError("option --ratio needs whole numbers, not '" + item + "'");
        ratios.push_back(static_cast<int>(value));
    }
    if (ratios.size() == 1)
        ratios.resize(files, ratios.front());
    if (ratios.size() != files)
        throw MeasureError("option --ratio gives " + std::to_string(ratios.size()) + " ratios for " +
                           std::to_string(files) + " files");
    return ratios;
}

// Without a clock the rule is judged but for the clock's count, and the figure is settled, never locked.
void lock_command(const std::vector<std::string>& args, std::ostream& out)
{
    const auto options = parse_options(
        args, {"ref", "div", "vctrl", "clock", "ratio", "threshold", "fref", "cycles", "sequence"}, {});
    need_files(options, "lock", true);
    const double threshold = options.number("threshold");
    const double fref = options.number("fref", 160e6);
    const int cycles = options.count("cycles", 32, 1);
    if (!(fref > 0))
        throw MeasureError("option --fref must be positive");
    const bool clocked = options.has("clock");
    if (clocked != options.has("ratio"))
        throw MeasureError("options --clock and --ratio go together");
    const auto ratios = clocked ? ratios_for(options, options.files.size()) : std::vector<int>{};

    std::vector<std::vector<LockCycle>> sequences;
    std::vector<LockJudgement> judgements;
    for (std::size_t k = 0; k < options.files.size(); ++k) {
        const auto& file = options.files[k];
        const Table table = read_table(file);
        const auto& time = table.time();
        const auto& vctrl = table.column(options.text("vctrl"));
        const auto ref_edges = edges_of(table, options.text("ref"), threshold, Edge::rising, cycles + 1);
        const auto div_edges = edges_of(table, options.text("div"), threshold, Edge::rising, 2);
        const auto clock_edges =
            clocked ? edges_of(table, options.text("clock"), threshold, Edge::rising, 2) : std::vector<double>{};

        try {
            sequences.push_back(lock_sequence(ref_edges, div_edges, time, vctrl, fref));
            judgements.push_back(judge_lock(sequences.back(), cycles));
            if (clocked)
                judge_clock(judgements.back(), clock_edges, ratios[k]);
        } catch (const MeasureError& error) {
            throw MeasureError(file + ": " + error.what());
        }

        const auto& judgement = judgements.back();
        const bool good = clocked ? judgement.locked : judgement.settled;
        out << "lock " << file << ": " << (good ? (clocked ? "locked" : "settled") : (clocked ? "NOT LOCKED" : "NOT SETTLED"))
            << ", " << sequences.back().size() << " cycles, offset span " << fixed(judgement.offset_span * 1e12, 2)
            << " ps, offset max " << fixed(judgement.offset_max * 1e12, 2) << " ps, drift "
            << fixed(judgement.offset_drift * 1e12, 2) << " ps, vctrl span " << fixed(judgement.vctrl_span * 1e3, 3)
            << " mV, vctrl " << fixed(judgement.vctrl_min, 4) << " to " << fixed(judgement.vctrl_max, 4) << " V";
        if (clocked)
            out << ", clock " << judgement.clock_edges << " edges in " << judgement.window_periods
                << " reference periods, " << judgement.clock_expected << " at ratio " << ratios[k];
        out << "\n";
        out << "lock " << file << " offsets ps:";
        for (auto cycle = sequences.back().end() - cycles; cycle != sequences.back().end(); ++cycle)
            out << " " << fixed(cycle->offset * 1e12, 2);
        out << "\n";
    }
    const LockJudgement worst = worst_lock(judgements);

    if (options.has("sequence")) {
        const std::string path = options.text("sequence");
        std::ofstream sequence(path);
        sequence << "file cycle time offset_ps vctrl\n";
        for (std::size_t k = 0; k < sequences.size(); ++k)
            for (const auto& cycle : sequences[k]) {
                char text[128];
                std::snprintf(text, sizeof text, "%zu %d %.12e %.6f %.9e\n", k, cycle.cycle, cycle.time,
                              cycle.offset * 1e12, cycle.vctrl);
                sequence << text;
            }
        sequence.close();
        if (!sequence)
            throw MeasureError(path + ": cannot write the lock sequence");
    }

    if (clocked) {
        figure(out, "locked", worst.locked ? 1 : 0);
        figure(out, "clock_ok", worst.clock_ok ? 1 : 0);
    } else {
        figure(out, "settled", worst.settled ? 1 : 0);
    }
    figure(out, "offset_span_ps", worst.offset_span * 1e12, 1e-3);
    figure(out, "offset_max_ps", worst.offset_max * 1e12, 1e-3);
    figure(out, "offset_drift_ps", worst.offset_drift * 1e12, 1e-3);
    figure(out, "vctrl_span_mv", worst.vctrl_span * 1e3, 1e-4);
    figure(out, "vctrl_min_v", worst.vctrl_min, 1e-6);
    figure(out, "vctrl_max_v", worst.vctrl_max, 1e-6);
}

// correction

// one release time for every file, or one for each in order
std::vector<double> times_for(const Options& options, std::size_t files)
{
    std::vector<double> times;
    std::stringstream list(options.text("from"));
    for (std::string item; std::getline(list, item, ',');)
        times.push_back(option_value(item, "option --from"));
    if (times.size() == 1)
        times.resize(files, times.front());
    if (times.size() != files)
        throw MeasureError("option --from gives " + std::to_string(times.size()) + " times for " +
                           std::to_string(files) + " files");
    return times;
}

void correction_command(const std::vector<std::string>& args, std::ostream& out)
{
    const auto options = parse_options(args,
                                       {"ref", "div", "vctrl", "tank", "threshold", "tank-threshold", "from", "ratio",
                                        "fref", "cycles", "sequence"},
                                       {});
    need_files(options, "correction", true);
    const double threshold = options.number("threshold");
    const double tank_threshold = options.number("tank-threshold", 0);
    const double fref = options.number("fref", 160e6);
    const int cycles = options.count("cycles", 10, correction_least_cycles);
    if (!(fref > 0))
        throw MeasureError("option --fref must be positive");
    const auto ratios = ratios_for(options, options.files.size());
    const auto releases = times_for(options, options.files.size());

    std::vector<Correction> corrections;
    for (std::size_t k = 0; k < options.files.size(); ++k) {
        const auto& file = options.files[k];
        const Table table = read_table(file);
        const auto& vctrl = table.column(options.text("vctrl"));
        const auto ref_edges = edges_of(table, options.text("ref"), threshold, Edge::rising, cycles);
        const auto div_edges = edges_of(table, options.text("div"), threshold, Edge::rising, 2);
        const auto tank_edges = edges_of(table, options.text("tank"), tank_threshold, Edge::rising, 2);

        try {
            const auto sequence = correction_sequence(ref_edges, div_edges, table.time(), vctrl, releases[k], cycles, fref);
            corrections.push_back(judge_correction(sequence));
            corrections.back().drift = tank_drift(tank_edges, sequence.front().time, ratios[k], fref, table.time().front());
        } catch (const MeasureError& error) {
            throw MeasureError(file + ": " + error.what());
        }

        const auto& each = corrections.back();
        out << "correction " << file << ": " << (each.ok ? "corrects" : "DOES NOT CORRECT") << ", decay "
            << fixed(each.decay, 4) << " a cycle, offset magnitude " << fixed(each.first_third * 1e12, 1) << " ps over the first third and "
            << fixed(each.last_third * 1e12, 1) << " ps over the last, VCTRL " << fixed(each.direction * 1e-9, 4)
            << " mV per ps of summed offset, drift " << fixed(each.drift * 1e12, 3) << " ps a cycle at ratio "
            << ratios[k] << "\n";
        out << "correction " << file << " offsets ps:";
        for (const auto& cycle : each.cycles)
            out << " " << fixed(cycle.offset * 1e12, 1);
        out << "\n";
        out << "correction " << file << " VCTRL before each edge V:";
        for (const auto& cycle : each.cycles)
            out << " " << fixed(cycle.vctrl, 5);
        out << "\n";
    }
    const Correction worst = worst_correction(corrections);

    if (options.has("sequence")) {
        const std::string path = options.text("sequence");
        std::ofstream sequence(path);
        sequence << "file cycle time offset_ps vctrl_before\n";
        for (std::size_t k = 0; k < corrections.size(); ++k)
            for (const auto& cycle : corrections[k].cycles) {
                char text[128];
                std::snprintf(text, sizeof text, "%zu %d %.12e %.6f %.9e\n", k, cycle.cycle, cycle.time,
                              cycle.offset * 1e12, cycle.vctrl);
                sequence << text;
            }
        sequence.close();
        if (!sequence)
            throw MeasureError(path + ": cannot write the correction sequence");
    }

    figure(out, "correction_ok", worst.ok ? 1 : 0);
    figure(out, "decaying", worst.decaying ? 1 : 0);
    figure(out, "right_way", worst.right_way ? 1 : 0);
    figure(out, "decay_per_cycle", worst.decay, 1e-4);
    figure(out, "vctrl_mv_per_ps", worst.direction * 1e-9, 1e-6);
    figure(out, "drift_ps_per_cycle", std::abs(worst.drift) * 1e12, 1e-3);
}

// power

// The window must hold a whole number of reference periods, and the output clock must give exactly M
// edges in each, so power is never printed for a loop whose output has stopped or slipped.
void power_command(const std::vector<std::string>& args, std::ostream& out)
{
    const auto options = parse_options(args, {"current", "vdd", "from", "to", "clock", "ratio", "threshold", "fref"}, {});
    need_files(options, "power", true);
    const double vdd = options.number("vdd");
    const double from = options.number("from");
    const double to = options.number("to");
    const double fref = options.number("fref", 160e6);
    const double threshold = options.number("threshold", vdd / 2);
    const auto ratios = ratios_for(options, options.files.size());
    if (!(fref > 0))
        throw MeasureError("option --fref must be positive");
    const double periods = (to - from) * fref;
    if (!(periods >= 1) || std::abs(periods - std::round(periods)) > 1e-3)
        throw MeasureError("the window of " + format_number(to - from) + " s is not a whole number of reference periods");

    // a source delivering power carries a negative current in ngspice
    double largest = 0;
    for (std::size_t k = 0; k < options.files.size(); ++k) {
        const Table table = read_table(options.files[k]);
        double power;
        int edges;
        const int expected = ratios[k] * static_cast<int>(std::round(periods));
        try {
            const auto clock = crossings(table.time(), table.column(options.text("clock")), threshold, Edge::rising);
            edges = count_edges(clock, from, to);
            power = -vdd * trapezoid_mean(table.time(), table.column(options.text("current")), from, to);
        } catch (const MeasureError& error) {
            throw MeasureError(options.files[k] + ": " + error.what());
        }
        if (edges != expected)
            throw MeasureError(options.files[k] + ": " + options.text("clock") + " gives " + std::to_string(edges) +
                               " edges over the window, " + std::to_string(expected) + " at ratio " +
                               std::to_string(ratios[k]));
        out << "power " << options.files[k] << ": " << fixed(power * 1e3, 4) << " mW, " << edges << " clock edges in "
            << static_cast<int>(std::round(periods)) << " reference periods\n";
        largest = k == 0 ? power : std::max(largest, power);
    }
    figure(out, "power_mw", largest * 1e3, 1e-6);
}

// spur

void spur_command(const std::vector<std::string>& args, std::ostream& out)
{
    const auto options = parse_options(args, {"col", "fref", "kvco", "cycles"}, {});
    need_files(options, "spur", false);
    const double fref = options.number("fref");
    const double kvco = options.number("kvco");
    const int cycles = options.count("cycles", 32, 1);
    if (!(fref > 0))
        throw MeasureError("option --fref must be positive");
    if (!(std::abs(kvco) > 0))
        throw MeasureError("option --kvco must not be zero");

    const Table table = read_table(options.files.front());
    const auto& time = table.time();
    const std::string name = options.text("col");
    const auto& vctrl = table.column(name);
    const double to = time.back();
    const double from = to - cycles / fref;
    if (from < time.front())
        throw MeasureError(table.path + ": " + std::to_string(cycles) + " reference periods need " +
                           format_number(cycles / fref) + " s of data, the table holds " +
                           format_number(to - time.front()) + " s");

    Tone ripple;
    try {
        ripple = tone(time, vctrl, fref, from, to);
    } catch (const MeasureError& error) {
        throw MeasureError(table.path + ": " + error.what());
    }
    // ngspice resolves about a microvolt, so a flatter trace tells nothing about the spur
    if (!(ripple.high - ripple.low >= 1e-6) || !(ripple.amplitude > 0))
        throw MeasureError(table.path + ": " + name + " moves less than 1 uV over the window");

    // narrowband frequency modulation: each sideband is kvco A1 / (2 fref) of the carrier
    const double sideband = std::abs(kvco) * ripple.amplitude / (2 * fref);
    out << "spur " << name << " over the last " << cycles << " reference periods: " << fixed(ripple.amplitude * 1e3, 4)
        << " mV at " << fixed(fref / 1e6, 3) << " MHz, " << fixed(ripple.low, 5) << " to " << fixed(ripple.high, 5)
        << " V\n";
    figure(out, "spur_dbc", 20 * std::log10(sideband), 1e-3);
    figure(out, "ripple_mv", (ripple.high - ripple.low) * 1e3, 1e-4);
}


// pulses

void pulses_command(const std::vector<std::string>& args, std::ostream& out)
{
    const auto options = parse_options(args, {"clock", "out", "enable", "clear", "threshold", "settle"}, {});
    need_files(options, "pulses", false);
    const Table table = read_table(options.files.front());
    const auto& time = table.time();
    const std::string clock_name = options.text("clock");
    const std::string output_name = options.text("out");
    const std::string enable_name = options.text("enable");
    const auto& clock = table.column(clock_name);
    const auto& output = table.column(output_name);
    const auto& enable = table.column(enable_name);
    const auto* clear = options.has("clear") ? &table.column(options.text("clear")) : nullptr;
    const int settle = options.count("settle", 8, 1);

    // the enable is a logic level from the supply, so its mid-swing is half the supply
    double threshold;
    if (options.has("threshold")) {
        threshold = options.number("threshold");
    } else {
        const auto [low, high] = std::minmax_element(enable.begin(), enable.end());
        if (*high - *low < 0.5)
            throw MeasureError(table.path + ": " + enable_name + " swings " + format_number(*high - *low) +
                               " V, too little to set the threshold (give --threshold)");
        threshold = 0.5 * (*low + *high);
    }

    auto open = high_spans(time, enable, threshold);
    const auto cleared = clear ? high_spans(time, *clear, threshold) : std::vector<Span>{};
    open = subtract_spans(open, cleared);

    // enable edges that the gate sees, away from clear
    std::vector<double> enables, disables;
    for (const auto& edge : transitions(time, enable, threshold)) {
        const bool held = std::any_of(cleared.begin(), cleared.end(),
                                      [&](const Span& span) { return edge.time >= span.from && edge.time <= span.to; });
        if (!held)
            (edge.rising ? enables : disables).push_back(edge.time);
    }

    const auto clock_rises = crossings(time, clock, threshold, Edge::rising);
    PulseReport report;
    DutyRange duty;
    double enable_gap = 0, disable_gap = 0;
    try {
        report = judge_pulses(clock_rises, transitions(time, output, threshold), open, settle);
        duty = clock_duty(clock_rises, crossings(time, clock, threshold, Edge::falling), open.front().from,
                          open.back().to);
        enable_gap = phase_gap(clock_rises, report.period, enables);
        disable_gap = phase_gap(clock_rises, report.period, disables);
    } catch (const MeasureError& error) {
        throw MeasureError(table.path + ": " + error.what());
    }

    out << "clock " << clock_name << ": " << report.clock_periods << " periods, median "
        << fixed(report.period * 1e12, 3) << " ps, threshold " << fixed(threshold, 4) << " V\n";
    for (const auto& run : report.runs)
        out << "gate open " << fixed(run.open.from * 1e9, 3) << " to " << fixed(run.open.to * 1e9, 3) << " ns: "
            << output_name << " runs " << fixed(run.first * 1e9, 3) << " to " << fixed(run.last * 1e9, 3) << " ns, "
            << run.edges << " edges, " << run.unmatched << " off the clock\n";
    out << "gate closed: " << report.closed_edges << " output edges\n";
    out << "shortest high pulse " << fixed(report.shortest_high.width * 1e12, 2) << " ps at "
        << fixed(report.shortest_high.start * 1e9, 3) << " ns, shortest low pulse "
        << fixed(report.shortest_low.width * 1e12, 2) << " ps at " << fixed(report.shortest_low.start * 1e9, 3)
        << " ns\n";

    const double high_pct = report.shortest_high.width / report.period * 100;
    const double low_pct = report.shortest_low.width / report.period * 100;
    figure(out, "min_pulse_pct", std::min(high_pct, low_pct), 1e-4);
    figure(out, "min_high_pct", high_pct, 1e-4);
    figure(out, "min_low_pct", low_pct, 1e-4);
    figure(out, "extra_edges", report.extra_edges());
    figure(out, "output_edges", report.output_edges);

    out << clock_name << " duty over " << duty.periods << " periods from the first opening to the last closing\n";
    figure(out, "ck_duty_min_pct", duty.low * 100, 1e-4);
    figure(out, "ck_duty_max_pct", duty.high * 100, 1e-4);
    figure(out, "enables", static_cast<double>(enables.size()));
    figure(out, "disables", static_cast<double>(disables.size()));
    figure(out, "enable_gap_pct", enable_gap * 100, 1e-4);
    figure(out, "disable_gap_pct", disable_gap * 100, 1e-4);
}

}

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty()) {
        err << usage;
        return 2;
    }
    if (args[0] == "help" || args[0] == "--help" || args[0] == "-h") {
        out << usage;
        return 0;
    }

    // nothing reaches the output unless the whole command succeeds
    std::ostringstream buffer;
    try {
        const std::string& command = args[0];
        if (command == "edges")
            edges_command(args, buffer);
        else if (command == "frequency")
            frequency_command(args, buffer);
        else if (command == "bands")
            bands_command(args, buffer);
        else if (command == "divider")
            divider_command(args, buffer);
        else if (command == "lock")
            lock_command(args, buffer);
        else if (command == "correction")
            correction_command(args, buffer);
        else if (command == "power")
            power_command(args, buffer);
        else if (command == "spur")
            spur_command(args, buffer);
        else if (command == "pulses")
            pulses_command(args, buffer);
        else
            throw MeasureError("unknown command '" + command + "' (try help)");
    } catch (const MeasureError& error) {
        err << "golvane-measure: " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        err << "golvane-measure: " << error.what() << "\n";
        return 1;
    }

    out << buffer.str();
    out.flush();
    return out ? 0 : 1;
}
