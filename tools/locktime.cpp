// Phase error between reference and feedback edges, and how it settles
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <string>
#include <vector>

using namespace pomrel;

namespace {

const char* usage =
    "locktime --wave FILE --ref COL --fb COL --vth V [--from T] [--window N] [--band PS] [--drift PS]\n"
    "         [--final PS] [--series CSV]\n"
    "locktime --samples CSV [--from T] [--window N] [--band PS] [--drift PS] [--final PS]";

struct Sample {
    double time;
    double error_ps;
};

std::vector<double> rising_edges(const Wave& wave, const std::string& name, double threshold)
{
    const auto& value = wave.column(name);
    double hysteresis = 0.05 * swing(wave.time(), value, wave.time().front(), wave.time().back());
    return edge_times(find_crossings(wave.time(), value, threshold, hysteresis), Edge::rising);
}

double median_period(std::vector<double> edges)
{
    std::vector<double> periods;
    for (size_t i = 1; i < edges.size(); ++i)
        periods.push_back(edges[i] - edges[i - 1]);
    std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
    return periods[periods.size() / 2];
}

void write_series(const std::string& path, const std::vector<Sample>& samples)
{
    std::ofstream file(path);
    file << "time_s,error_ps\n";
    char row[64];
    for (const auto& sample : samples) {
        std::snprintf(row, sizeof row, "%.9e,%.4f\n", sample.time, sample.error_ps);
        file << row;
    }
    if (!file)
        throw Error("cannot write " + path);
}

// time_s,error_ps rows (further columns ignored), as --series and the model write them
std::vector<Sample> read_samples(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot read " + path);
    std::string line;
    while (std::getline(file, line) && line.rfind("#", 0) == 0)
        ;
    if (!file || line.rfind("time_s,error_ps", 0) != 0)
        throw Error(path + " does not begin with a time_s,error_ps header");
    std::vector<Sample> samples;
    long row = 1;
    while (std::getline(file, line)) {
        ++row;
        if (line.empty())
            continue;
        char* end = nullptr;
        double time = std::strtod(line.c_str(), &end);
        if (end == line.c_str() || *end != ',')
            throw Error(path + ": row " + std::to_string(row) + " is not a time and an error");
        const char* rest = end + 1;
        double error = std::strtod(rest, &end);
        if (end == rest || (*end != ',' && *end != '\0' && *end != '\r') || !std::isfinite(time)
            || !std::isfinite(error))
            throw Error(path + ": row " + std::to_string(row) + " is not a time and an error");
        if (!samples.empty() && time <= samples.back().time)
            throw Error(path + ": row " + std::to_string(row) + " goes back in time");
        samples.push_back({time, error});
    }
    return samples;
}

void measure(int argc, char** argv, Report& report)
{
    Options options(argc, argv,
                    {{"wave", false}, {"ref", false}, {"fb", false}, {"vth", false},
                     {"samples", false}, {"from", false}, {"window", false}, {"band", false},
                     {"drift", false}, {"final", false}, {"series", false}});
    bool from_wave = options.has("wave");
    if (from_wave == options.has("samples"))
        throw Error("give either --wave with --ref, --fb and --vth, or --samples");
    long window = options.whole("window", 25);
    double band = options.number("band", 100);
    if (!(band > 0))
        throw Error("--band must be positive");
    double drift_limit = options.number("drift", band / 2);
    if (!(drift_limit > 0))
        throw Error("--drift must be positive");

    std::vector<Sample> samples;
    double from;
    if (from_wave) {
        for (const char* name : {"ref", "fb", "vth"})
            if (!options.has(name))
                throw Error(std::string("--wave needs --") + name);
        Wave wave = read_wave(options.text("wave"));
        double threshold = options.number("vth");
        from = options.number("from", wave.time().front());
        wave.check_window(from, wave.time().back());

        // edges
        auto ref = rising_edges(wave, options.text("ref"), threshold);
        auto fb = rising_edges(wave, options.text("fb"), threshold);
        if (ref.size() < 2)
            throw Error("found " + std::to_string(ref.size()) + " rising edges on "
                        + options.text("ref") + ", too few for a reference period");
        double period = median_period(ref);

        // pair every feedback edge with the nearest reference edge
        for (double edge : fb) {
            auto next = std::lower_bound(ref.begin(), ref.end(), edge);
            double nearest;
            if (next == ref.end())
                nearest = ref.back();
            else if (next == ref.begin())
                nearest = *next;
            else
                nearest = edge - *(next - 1) <= *next - edge ? *(next - 1) : *next;
            if (std::fabs(edge - nearest) <= period / 2)
                samples.push_back({nearest, (edge - nearest) * 1e12});
        }
        if (options.has("series"))
            write_series(options.text("series"), samples);
    } else {
        if (options.has("series"))
            throw Error("--series writes a wave's samples, and --samples has no wave");
        samples = read_samples(options.text("samples"));
        if (samples.empty())
            throw Error(options.text("samples") + " holds no samples");
        from = options.number("from", samples.front().time);
    }

    auto first = std::find_if(samples.begin(), samples.end(),
                              [from](const Sample& sample) { return sample.time >= from; });
    std::vector<Sample> run(first, samples.end());
    if (run.size() < static_cast<size_t>(window) + 1)
        throw Error("found " + std::to_string(run.size()) + " paired edges after --from, need "
                    + std::to_string(window + 1));
    size_t tail = run.size() - window;

    // settled value over the last cycles, or the one given (another run's, to read both about
    // the same final phase)
    double mean = 0;
    for (size_t i = tail; i < run.size(); ++i)
        mean += run[i].error_ps;
    mean /= window;
    double tail_mean = mean;
    if (options.has("final"))
        mean = options.number("final");

    // A tail still decaying inside the band would give a settled value that is not one: the
    // straight line through the last cycles must move less than the drift limit across them.
    double index_mean = (window - 1) / 2.0, slope_num = 0, slope_den = 0;
    for (size_t i = tail; i < run.size(); ++i) {
        double k = static_cast<double>(i - tail) - index_mean;
        slope_num += k * (run[i].error_ps - tail_mean);
        slope_den += k * k;
    }
    double drift = slope_den > 0 ? slope_num / slope_den * (window - 1) : 0;
    if (std::fabs(drift) > drift_limit) {
        char text[200];
        std::snprintf(text, sizeof text,
                      "phase error still drifts by %.1f ps across the last %ld cycles (limit %g ps), "
                      "the record ends before the loop has settled",
                      drift, window, drift_limit);
        throw Error(text);
    }

    double lock_error = 0;
    for (size_t i = tail; i < run.size(); ++i)
        lock_error = std::max(lock_error, std::fabs(run[i].error_ps - tail_mean));

    // excursion and settling after --from
    double peak = 0;
    long last_outside = -1;
    for (size_t i = 0; i < run.size(); ++i) {
        double deviation = std::fabs(run[i].error_ps - mean);
        peak = std::max(peak, deviation);
        if (deviation > band)
            last_outside = static_cast<long>(i);
    }
    if (last_outside >= static_cast<long>(tail)) {
        char text[200];
        std::snprintf(text, sizeof text,
                      "phase error is still outside %g ps of its mean within the last %ld cycles "
                      "(%.1f ps at %.4g us), the loop has not settled",
                      band, window, std::fabs(run[last_outside].error_ps - mean),
                      run[last_outside].time * 1e6);
        throw Error(text);
    }
    double settle = run[last_outside + 1].time - from;

    report.add("lock_error_ps", lock_error);
    report.add("static_phase_ps", tail_mean);
    report.add("peak_error_ps", peak);
    report.add("settle_us", settle * 1e6);
    report.add("cycles", static_cast<double>(run.size()));
    report.add("tail_drift_ps", drift);
}

}  // namespace

int main(int argc, char** argv)
{
    return run_tool(argc, argv, usage, measure);
}
