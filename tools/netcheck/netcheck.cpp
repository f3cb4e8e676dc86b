// Structural check of the product netlists: kit devices only, junction areas as totals over the fingers of every
// transistor, the planned ports, no multiplier on the project's own subcircuits.
#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace {

const std::map<std::string, std::string> planned_ports = {
    {"bias", "VDD VSS EN IB_PUMP IB_OSC IB_AMP IB_BUF VPRESET"},
    {"refbuf", "VDD VSS REF_IN REF REF80 PRESENT"},
    {"pfd", "VDD VSS REF DIV UP UPB DN DNB LATE"},
    {"pump", "VDD VSS UP UPB DN DNB HOLD PRESET VPRESET IB VCTRL DUMMY"},
    {"pumpamp", "VDD VSS INP OUT IB"},
    {"filter", "VCTRL VSS"},
    {"coil", "P N CT"},
    {"osc", "VDD VSS TP TN VCTRL B0 B1 B2 B3 EN IB"},
    {"tankbuf", "VDD VSS TP TN CKP CKN EN"},
    {"prescaler", "VDD VSS CK MC OUT"},
    {"counters", "VDD VSS CK P0 P1 P2 P3 S0 S1 S2 S3 RESTART MC DIV DIV80"},
    {"fcount", "VDD VSS CK WINDOW CLEAR COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 "
               "COUNT8 COUNT9 COUNT10 COUNT11"},
    {"outgate", "VDD VSS CK OUT_EN CLEAR CLK_OUT"},
    {"vmon", "VDD VSS EN VCTRL VLOW VHIGH"},
};

struct Line {
    std::string file;
    int number;
    std::vector<std::string> words;
};

struct Subcircuit {
    std::string name;
    std::string file;
    std::vector<std::string> ports;
    std::map<std::string, std::string> parameters;
    std::vector<Line> body;
};

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string upper(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::toupper(c); });
    return text;
}

std::vector<std::string> split(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

// logical lines: comments dropped, continuations joined, parameter expressions kept whole
bool read_lines(const std::string& path, std::vector<Line>& lines, std::string& error) {
    std::ifstream in(path);
    if (!in) {
        error = "cannot read " + path;
        return false;
    }
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        for (const char* mark : {";", " $ ", "\t$ ", "//"}) {
            auto inline_comment = raw.find(mark);
            if (inline_comment != std::string::npos) raw.erase(inline_comment);
        }
        auto first = raw.find_first_not_of(" \t\r");
        if (first == std::string::npos || raw[first] == '*') continue;
        std::string text = raw.substr(first);
        if (text[0] == '+') {
            if (lines.empty()) {
                error = path + ":" + std::to_string(number) + ": continuation with no line to continue";
                return false;
            }
            auto more = split(text.substr(1));
            lines.back().words.insert(lines.back().words.end(), more.begin(), more.end());
            continue;
        }
        lines.push_back({path, number, split(text)});
    }
    return true;
}

// value of a netlist parameter: a number with an optional SPICE scale suffix, or a brace expression of
// numbers, the subcircuit's parameters, + - * / and parentheses
class Expression {
public:
    Expression(const std::string& text, const std::map<std::string, std::string>& parameters, int depth = 0)
        : text_(lower(text)), parameters_(parameters), depth_(depth) {}

    std::optional<double> value() {
        if (depth_ > 8) return std::nullopt;
        std::string body = text_;
        if (!body.empty() && body.front() == '{') {
            if (body.back() != '}') return std::nullopt;
            body = body.substr(1, body.size() - 2);
        }
        text_ = body;
        position_ = 0;
        auto result = sum();
        skip_space();
        if (!result || position_ != text_.size() || !std::isfinite(*result)) return std::nullopt;
        return result;
    }

private:
    std::string text_;
    const std::map<std::string, std::string>& parameters_;
    int depth_;
    size_t position_ = 0;

    void skip_space() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
    }

    bool take(char c) {
        skip_space();
        if (position_ < text_.size() && text_[position_] == c) {
            ++position_;
            return true;
        }
        return false;
    }

    std::optional<double> sum() {
        auto left = product();
        while (left) {
            if (take('+')) {
                auto right = product();
                if (!right) return std::nullopt;
                *left += *right;
            } else if (take('-')) {
                auto right = product();
                if (!right) return std::nullopt;
                *left -= *right;
            } else {
                break;
            }
        }
        return left;
    }

    std::optional<double> product() {
        auto left = factor();
        while (left) {
            if (take('*')) {
                auto right = factor();
                if (!right) return std::nullopt;
                *left *= *right;
            } else if (take('/')) {
                auto right = factor();
                if (!right || *right == 0) return std::nullopt;
                *left /= *right;
            } else {
                break;
            }
        }
        return left;
    }

    std::optional<double> factor() {
        skip_space();
        if (take('-')) {
            auto inner = factor();
            if (!inner) return std::nullopt;
            return -*inner;
        }
        if (take('(')) {
            auto inner = sum();
            if (!inner || !take(')')) return std::nullopt;
            return inner;
        }
        if (position_ >= text_.size()) return std::nullopt;
        char c = text_[position_];
        if (std::isdigit(static_cast<unsigned char>(c)) || c == '.') return number();
        if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
            size_t start = position_;
            while (position_ < text_.size() &&
                   (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
                ++position_;
            auto found = parameters_.find(text_.substr(start, position_ - start));
            if (found == parameters_.end()) return std::nullopt;
            return Expression(found->second, parameters_, depth_ + 1).value();
        }
        return std::nullopt;
    }

    std::optional<double> number() {
        size_t start = position_;
        while (position_ < text_.size() &&
               (std::isdigit(static_cast<unsigned char>(text_[position_])) || text_[position_] == '.'))
            ++position_;
        if (position_ < text_.size() && text_[position_] == 'e' && position_ + 1 < text_.size() &&
            (std::isdigit(static_cast<unsigned char>(text_[position_ + 1])) || text_[position_ + 1] == '-' ||
             text_[position_ + 1] == '+')) {
            position_ += 2;
            while (position_ < text_.size() && std::isdigit(static_cast<unsigned char>(text_[position_])))
                ++position_;
        }
        double mantissa = 0;
        try {
            mantissa = std::stod(text_.substr(start, position_ - start));
        } catch (...) {
            return std::nullopt;
        }
        static const std::vector<std::pair<std::string, double>> scales = {
            {"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
            {"u", 1e-6},  {"n", 1e-9},      {"p", 1e-12}, {"f", 1e-15}};
        for (const auto& [suffix, scale] : scales)
            if (text_.compare(position_, suffix.size(), suffix) == 0) {
                position_ += suffix.size();
                mantissa *= scale;
                break;
            }
        return mantissa;
    }
};

std::optional<std::string> parameter(const std::vector<std::string>& words, const std::string& name) {
    for (const auto& word : words) {
        auto equal = word.find('=');
        if (equal != std::string::npos && lower(word.substr(0, equal)) == name) return word.substr(equal + 1);
    }
    return std::nullopt;
}

// BSIM4 takes AD, AS, PD and PS as totals over the fingers: nf fingers of W/nf share about nf/2 drain and
// nf/2 source regions, each 0.29 um long, so an area or perimeter of one finger is refused once nf > 2
std::vector<std::string> junction_faults(const std::vector<std::string>& words,
                                         const std::map<std::string, std::string>& parameters) {
    std::vector<std::string> faults;
    auto read = [&](const std::string& name, std::optional<double> fallback) -> std::optional<double> {
        auto text = parameter(words, name);
        if (!text) return fallback;
        auto value = Expression(*text, parameters).value();
        if (!value) faults.push_back(name + "=" + *text + " cannot be evaluated");
        return value;
    };
    auto width = read("w", std::nullopt);
    auto fingers = read("nf", 1.0);
    if (!width || !fingers) {
        if (!width && !parameter(words, "w")) faults.push_back("no w");
        return faults;
    }
    if (*width <= 0 || *fingers < 1 || std::fabs(*fingers - std::round(*fingers)) > 1e-9) {
        faults.push_back("w or nf out of range");
        return faults;
    }
    double finger = *width / *fingers;
    double regions = std::ceil(*fingers / 2);
    double area = regions * finger * 0.29;
    double perimeter = regions * 2 * (finger + 0.29);
    for (const char* name : {"ad", "as", "pd", "ps"}) {
        auto value = read(name, std::nullopt);
        if (!value) continue;
        double expected = name[0] == 'a' ? area : perimeter;
        double ratio = *value / expected;
        if (ratio < 0.7 || ratio > 2.2) {
            std::ostringstream text;
            text << name << "=" << *value << " against about " << expected << " for " << *fingers
                 << " fingers of " << finger << " um (a total over the fingers is needed)";
            faults.push_back(text.str());
        }
    }
    return faults;
}

bool has_parameter(const std::vector<std::string>& words, const std::string& name) {
    for (const auto& word : words) {
        auto equal = word.find('=');
        if (equal != std::string::npos && lower(word.substr(0, equal)) == name) return true;
    }
    return false;
}

// model of an instance: the last word that is not a parameter
std::string model_of(const std::vector<std::string>& words) {
    std::string model;
    for (size_t i = 1; i < words.size(); ++i)
        if (words[i].find('=') == std::string::npos) model = words[i];
        else break;
    return model;
}

}  // namespace

int main(int argc, char** argv) {
    bool complete = false;
    std::vector<std::string> files;
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument == "--complete") complete = true;
        else files.push_back(argument);
    }
    if (files.empty()) {
        std::cerr << "usage: golvane-netcheck [--complete] FILE.sp ...\n";
        return 2;
    }

    std::vector<Subcircuit> subcircuits;
    std::vector<std::string> faults;
    for (const auto& file : files) {
        std::vector<Line> lines;
        std::string error;
        if (!read_lines(file, lines, error)) {
            std::cerr << "netcheck: " << error << "\n";
            return 2;
        }
        Subcircuit* open = nullptr;
        for (const auto& line : lines) {
            std::string head = lower(line.words[0]);
            std::string where = line.file + ":" + std::to_string(line.number);
            if (head == ".subckt") {
                if (open || line.words.size() < 2) {
                    faults.push_back(where + ": nested or empty .subckt");
                    continue;
                }
                subcircuits.push_back({lower(line.words[1]), file, {}, {}, {}});
                open = &subcircuits.back();
                for (size_t i = 2; i < line.words.size(); ++i) {
                    auto equal = line.words[i].find('=');
                    if (equal == std::string::npos) open->ports.push_back(upper(line.words[i]));
                    else open->parameters[lower(line.words[i].substr(0, equal))] = line.words[i].substr(equal + 1);
                }
            } else if (head == ".ends") {
                if (!open) faults.push_back(where + ": .ends with no .subckt");
                open = nullptr;
            } else if (!open) {
                faults.push_back(where + ": '" + line.words[0] + "' outside a subcircuit");
            } else {
                open->body.push_back(line);
            }
        }
        if (open) faults.push_back(file + ": .subckt " + open->name + " has no .ends");
    }

    std::set<std::string> defined;
    for (const auto& subcircuit : subcircuits) defined.insert(subcircuit.name);

    std::set<std::string> instantiated_by_top;
    for (const auto& subcircuit : subcircuits) {
        const std::string& name = subcircuit.name;
        std::string block = name.substr(0, name.find('_'));
        bool top = name == "golvane";
        bool known = top || planned_ports.count(name) || (planned_ports.count(block) && name != block);
        if (!known) {
            faults.push_back(subcircuit.file + ": subcircuit " + name + " is neither a block nor a block's helper");
            continue;
        }
        auto planned = planned_ports.find(name);
        if (planned != planned_ports.end()) {
            std::string ports;
            for (const auto& port : subcircuit.ports) ports += (ports.empty() ? "" : " ") + port;
            if (ports != planned->second)
                faults.push_back(subcircuit.file + ": " + name + " ports are '" + ports + "', planned '" +
                                 planned->second + "'");
        }
        bool coil = name == "coil";
        for (const auto& line : subcircuit.body) {
            std::string where = line.file + ":" + std::to_string(line.number);
            char kind = std::tolower(static_cast<unsigned char>(line.words[0][0]));
            if (kind == '.') {
                faults.push_back(where + ": control line " + line.words[0] + " inside " + name);
                continue;
            }
            if (kind != 'x') {
                bool wire_load = top && kind == 'c' && lower(line.words[0]).rfind("cw_", 0) == 0;
                if (!coil && !wire_load)
                    faults.push_back(where + ": ideal element " + line.words[0] + " in " + name);
                continue;
            }
            std::string model = lower(model_of(line.words));
            if (model.rfind("sky130_fd_pr__", 0) == 0) {
                bool transistor = model.find("fet") != std::string::npos;
                if (transistor) {
                    for (const char* area : {"ad", "as", "pd", "ps"})
                        if (!has_parameter(line.words, area))
                            faults.push_back(where + ": " + line.words[0] + " has no " + area);
                    for (const auto& fault : junction_faults(line.words, subcircuit.parameters))
                        faults.push_back(where + ": " + line.words[0] + " " + fault);
                }
                continue;
            }
            if (!defined.count(model)) {
                faults.push_back(where + ": " + line.words[0] + " uses unknown subcircuit " + model);
                continue;
            }
            if (has_parameter(line.words, "m") || has_parameter(line.words, "mult"))
                faults.push_back(where + ": multiplier on the project's own subcircuit " + model);
            if (top) instantiated_by_top.insert(model);
        }
    }

    if (complete) {
        for (const auto& [block, ports] : planned_ports)
            if (!defined.count(block)) faults.push_back("block " + block + " is missing");
        if (!defined.count("golvane")) faults.push_back("top golvane is missing");
        for (const auto& [block, ports] : planned_ports)
            if (block != "coil" && defined.count("golvane") && !instantiated_by_top.count(block))
                faults.push_back("golvane does not instantiate " + block);
    }

    for (const auto& fault : faults) std::cout << "fault: " << fault << "\n";
    std::cout << subcircuits.size() << " subcircuits read, " << faults.size() << " faults\n";
    return faults.empty() ? 0 : 1;
}
