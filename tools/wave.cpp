#include "wave.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

namespace pomrel {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

std::string where(const std::string& path, long line)
{
    return path + ":" + std::to_string(line);
}

}  // namespace

bool parse_number(const std::string& word, double& value)
{
    if (word.empty())
        return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtod(word.c_str(), &end);
    return end == word.c_str() + word.size() && errno != ERANGE && std::isfinite(value);
}

const std::vector<double>& Wave::column(const std::string& name) const
{
    // A bare node name also finds its voltage, so "ref" matches "v(ref)"
    for (const std::string& candidate : {name, "v(" + name + ")"}) {
        auto found = std::find(names.begin(), names.end(), candidate);
        if (found != names.end())
            return columns[found - names.begin()];
    }

    std::string list;
    for (const auto& present : names)
        list += " " + present;
    throw Error("no column '" + name + "' in " + path + " (columns:" + list + ")");
}

void Wave::check_window(double from, double to) const
{
    char text[200];
    if (!(from < to)) {
        std::snprintf(text, sizeof text, "empty window, %g s is not before %g s", from, to);
        throw Error(text);
    }
    if (from < time().front() || to > time().back()) {
        std::snprintf(text, sizeof text, "window %g to %g s lies outside the data (%g to %g s)",
                      from, to, time().front(), time().back());
        throw Error(text);
    }
}

Wave read_wave(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);

    Wave wave;
    wave.path = path;
    std::string line;
    long number = 0;

    while (std::getline(file, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        auto words = split(line);
        if (words.empty() || words.front()[0] == '#')
            continue;

        // header
        if (wave.names.empty()) {
            double value;
            if (parse_number(words.front(), value))
                throw Error(where(path, number) + ": expected a header of column names, found numbers");
            if (words.size() < 2)
                throw Error(where(path, number) + ": header names fewer than two columns");
            std::set<std::string> unique(words.begin(), words.end());
            if (unique.size() != words.size())
                throw Error(where(path, number) + ": header repeats a column name");
            wave.names = words;
            wave.columns.resize(words.size());
            continue;
        }

        // data row
        if (words.size() != wave.names.size())
            throw Error(where(path, number) + ": expected " + std::to_string(wave.names.size())
                        + " fields, found " + std::to_string(words.size()));
        for (size_t i = 0; i < words.size(); ++i) {
            double value;
            if (!parse_number(words[i], value))
                throw Error(where(path, number) + ": '" + words[i] + "' is not a number");
            if (i == 0 && !wave.columns[0].empty() && value <= wave.columns[0].back())
                throw Error(where(path, number) + ": time " + words[i] + " does not increase");
            wave.columns[i].push_back(value);
        }
    }

    if (file.bad())
        throw Error("read error on " + path);
    if (wave.names.empty())
        throw Error(path + " holds no header line");
    if (wave.time().size() < 2)
        throw Error(path + " holds fewer than two rows of data");
    return wave;
}

std::vector<Crossing> find_crossings(const std::vector<double>& time,
                                     const std::vector<double>& value,
                                     double threshold, double hysteresis)
{
    if (!(hysteresis > 0))
        throw Error("signal has no swing to set the crossing hysteresis");

    enum class Side { unknown, low, high };
    Side side = Side::unknown;
    double pass = NAN;
    std::vector<Crossing> crossings;

    for (size_t i = 0; i < time.size(); ++i) {
        // latest pass through the threshold towards the far side
        if (i > 0) {
            bool up = value[i - 1] < threshold && value[i] >= threshold;
            bool down = value[i - 1] >= threshold && value[i] < threshold;
            if ((side == Side::low && up) || (side == Side::high && down)) {
                double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
                pass = time[i - 1] + fraction * (time[i] - time[i - 1]);
            }
        }

        // confirm once past the hysteresis band
        if (side != Side::high && value[i] >= threshold + hysteresis) {
            if (side == Side::low)
                crossings.push_back({pass, Edge::rising});
            side = Side::high;
            pass = NAN;
        } else if (side != Side::low && value[i] <= threshold - hysteresis) {
            if (side == Side::high)
                crossings.push_back({pass, Edge::falling});
            side = Side::low;
            pass = NAN;
        }
    }
    return crossings;
}

std::vector<Crossing> within(const std::vector<Crossing>& crossings, double from, double to)
{
    std::vector<Crossing> kept;
    for (const auto& crossing : crossings)
        if (crossing.time >= from && crossing.time <= to)
            kept.push_back(crossing);
    return kept;
}

std::vector<double> edge_times(const std::vector<Crossing>& crossings, Edge edge)
{
    std::vector<double> times;
    for (const auto& crossing : crossings)
        if (crossing.edge == edge)
            times.push_back(crossing.time);
    return times;
}

double swing(const std::vector<double>& time, const std::vector<double>& value,
             double from, double to)
{
    double lowest = INFINITY;
    double highest = -INFINITY;
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] < from || time[i] > to)
            continue;
        lowest = std::min(lowest, value[i]);
        highest = std::max(highest, value[i]);
    }
    return highest > lowest ? highest - lowest : 0.0;
}

Options::Options(int argc, char** argv, const std::map<std::string, bool>& known)
{
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0)
            throw Error("unexpected argument '" + word + "'");
        std::string name = word.substr(2);
        if (!known.count(name))
            throw Error("unknown option " + word);
        if (values_.count(name))
            throw Error("option " + word + " given twice");
        if (i + 1 >= argc)
            throw Error("option " + word + " needs a value");
        values_[name] = argv[++i];
    }

    for (const auto& [name, required] : known)
        if (required && !values_.count(name))
            throw Error("missing option --" + name);
}

const std::string& Options::text(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        throw Error("missing option --" + name);
    return found->second;
}

double Options::number(const std::string& name) const
{
    double value;
    if (!parse_number(text(name), value))
        throw Error("--" + name + " needs a number, not '" + text(name) + "'");
    return value;
}

double Options::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

long Options::whole(const std::string& name, long fallback) const
{
    if (!has(name))
        return fallback;
    double value = number(name);
    if (value != std::floor(value) || value < 1 || value > 1e9)
        throw Error("--" + name + " needs a positive whole number, not '" + text(name) + "'");
    return static_cast<long>(value);
}

int run_tool(int argc, char** argv, const char* usage,
             const std::function<void(int, char**, Report&)>& body)
{
    if (argc == 2 && (std::string(argv[1]) == "--help" || std::string(argv[1]) == "-h")) {
        std::cout << "usage: " << usage << "\n";
        return 0;
    }

    Report report;
    try {
        if (argc == 1)
            throw Error(std::string("no options given, usage: ") + usage);
        body(argc, argv, report);
        for (const auto& [name, value] : report.figures)
            if (!std::isfinite(value))
                throw Error(name + " came out as " + std::to_string(value));
    } catch (const std::exception& failure) {
        std::cerr << "error: " << failure.what() << "\n";
        return 1;
    }

    for (const auto& text : report.notes)
        std::cerr << "note: " << text << "\n";
    for (const auto& [name, value] : report.figures)
        std::printf("%s = %.6g\n", name.c_str(), value);
    return 0;
}

}  // namespace pomrel
