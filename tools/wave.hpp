// Shared waveform reading, crossing search and command-line handling for the measurement tools
#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace pomrel {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Columns as ngspice wrdata writes them, time first
struct Wave {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& column(const std::string& name) const;

    // Throws unless from < to and both lie within the record
    void check_window(double from, double to) const;
};

Wave read_wave(const std::string& path);

// The whole word as one finite number
bool parse_number(const std::string& word, double& value);

enum class Edge { rising, falling };

struct Crossing {
    double time;
    Edge edge;
};

// A crossing is reported once the signal has gone past threshold +- hysteresis
// on the far side; its time is the last interpolated pass through the threshold
// before that, so ringing around the threshold never gives a second edge.
std::vector<Crossing> find_crossings(const std::vector<double>& time,
                                     const std::vector<double>& value,
                                     double threshold, double hysteresis);

std::vector<Crossing> within(const std::vector<Crossing>& crossings, double from, double to);
std::vector<double> edge_times(const std::vector<Crossing>& crossings, Edge edge);

// Largest minus smallest sample in [from, to]
double swing(const std::vector<double>& time, const std::vector<double>& value,
             double from, double to);

class Options {
public:
    // known maps each option (without the leading dashes) to whether it is required
    Options(int argc, char** argv, const std::map<std::string, bool>& known);

    bool has(const std::string& name) const { return values_.count(name) != 0; }
    const std::string& text(const std::string& name) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    long whole(const std::string& name, long fallback) const;

private:
    std::map<std::string, std::string> values_;
};

struct Report {
    std::vector<std::pair<std::string, double>> figures;
    std::vector<std::string> notes;

    void add(const std::string& name, double value) { figures.emplace_back(name, value); }
    void note(const std::string& text) { notes.push_back(text); }
};

// Runs body and prints its report. Nothing reaches stdout unless every figure
// was computed, so a failing run shows only its one error line.
int run_tool(int argc, char** argv, const char* usage,
             const std::function<void(int, char**, Report&)>& body);

}  // namespace pomrel
