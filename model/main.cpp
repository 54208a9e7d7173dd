// Scenarios of the loop model: the sign-off bench, the transistor runs' twins and the linear table
#include "blocks.hpp"
#include "linear.hpp"
#include "loop.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <map>
#include <string>
#include <vector>

using namespace pomrel;

namespace {

const char* usage =
    "pomrel_model --blocks FILE [--gear-current X] [--gear-r X] COMMAND [options]\n"
    "  (the two what-if options are for sizing: geared pump current and R over normal)\n"
    "  bench                      every figure of the model bench at the blocks' corner\n"
    "  step [--ratio N] [--length S] [--band B --vctrl V] [--start-offset F]\n"
    "                             1 ns reference step at N (12) from a preset lock, run S seconds (1.6e-6)\n"
    "                             after the release (loop run a); --start-offset starts the ring F (a\n"
    "                             fraction, within +-0.05) above N x fref by moving vctrl and vc1\n"
    "  relock [--from P --to Q] [--code K | --offset D] [--resolution]\n"
    "                             locked at point P (0), write to point Q (4) whose stored code is K, or\n"
    "                             the searched code plus D (1): loop run b by default; --resolution speeds\n"
    "                             the ring up until the searched code makes 33/32 of Q's frequency at vpre;\n"
    "                             --first-error PS moves the ring's phase at the release so the first fb\n"
    "                             edge is PS off; --phase F sets that phase within the ring's cycle (0 to 1)\n"
    "  (step and relock take --series CSV for the phase error of every fb edge)\n"
    "  linear                     bandwidth and phase margin of every usable band\n"
    "  calibrate [--ratio N]      band, kept band, vctrl and the ring's slope at N (12) from the block curves\n"
    "  gear                       relock over all pairs, searched codes and codes one band and a count high";

const double window_low = 0.40, window_high = 0.60;   // usable control window
const double settle_band = 100e-12;
const int settle_window = 25;
const int points = 5;

long total_events = 0;
std::string series_path;

// every paired sample of a run, as the loop bench's locktime writes them
void write_series(const Simulation& sim, double period)
{
    if (series_path.empty())
        return;
    FILE* file = std::fopen(series_path.c_str(), "w");
    if (!file)
        throw Error("cannot write " + series_path);
    std::fprintf(file, "time_s,error_ps,vctrl_v,vc1_v,vring_v\n");
    const auto& ref = sim.ref_edges;
    for (std::size_t i = 0; i < sim.fb_edges.size(); ++i) {
        double edge = sim.fb_edges[i];
        auto next = std::lower_bound(ref.begin(), ref.end(), edge);
        double nearest;
        if (next == ref.end())
            nearest = ref.back();
        else if (next == ref.begin())
            nearest = *next;
        else
            nearest = edge - *(next - 1) <= *next - edge ? *(next - 1) : *next;
        if (std::abs(edge - nearest) <= period / 2)
            std::fprintf(file, "%.9e,%.4f,%.6f,%.6f,%.6f\n", nearest, (edge - nearest) * 1e12, sim.fb_vctrl[i],
                         sim.fb_vc1[i], sim.fb_vring[i]);
    }
    std::fclose(file);
}

struct Settling {
    double settle = 0;      // from the start to the first sample after the last one outside the band
    double peak = 0;
    double value = 0;       // settled phase error
    double last = 0;        // time of the last sample
    double first = 0;       // first sample after the divider's release (a gap of over 5 periods)
    int samples = 0;
};

// fb edges paired with the nearest ref edge, e = t_fb - t_ref, as the loop bench pairs them
Settling settling(const Simulation& sim, double from, double to, double period)
{
    std::vector<std::pair<double, double>> run;
    const auto& ref = sim.ref_edges;
    for (double edge : sim.fb_edges) {
        auto next = std::lower_bound(ref.begin(), ref.end(), edge);
        double nearest;
        if (next == ref.end())
            nearest = ref.back();
        else if (next == ref.begin())
            nearest = *next;
        else
            nearest = edge - *(next - 1) <= *next - edge ? *(next - 1) : *next;
        if (std::abs(edge - nearest) <= period / 2 && nearest >= from && nearest < to)
            run.push_back({nearest, edge - nearest});
    }
    if (run.size() < settle_window + 1)
        throw Error("too few phase samples to judge settling");
    Settling out;
    size_t tail = run.size() - settle_window;
    for (size_t i = tail; i < run.size(); ++i)
        out.value += run[i].second / settle_window;
    long outside = -1;
    for (size_t i = 0; i < run.size(); ++i) {
        double deviation = std::abs(run[i].second - out.value);
        out.peak = std::max(out.peak, deviation);
        if (deviation > settle_band)
            outside = static_cast<long>(i);
    }
    if (outside >= static_cast<long>(tail)) {
        char text[160];
        std::snprintf(text, sizeof text, "the phase error has not settled by %.3f us (%.0f ps off at %.3f us)",
                      run.back().first * 1e6, std::abs(run[outside].second - out.value) * 1e12,
                      run[outside].first * 1e6);
        throw Error(text);
    }
    for (size_t i = 1; i < run.size(); ++i)
        if (run[i].first - run[i - 1].first > 5 * period) {
            out.first = run[i].second;
            break;
        }
    out.settle = run[outside + 1].first - from;
    out.last = run.back().first;
    out.samples = static_cast<int>(run.size());
    return out;
}

// The band the search would keep (the highest whose ring at vpre is at most N x fref) and the
// control voltage that then makes N x fref exactly.
bool calibrate(const Blocks& blocks, int temperature, int ratio, int& band, double& control)
{
    double target = ratio / blocks.ref_period;
    double vpre = blocks.precharge_at(temperature);
    const RingCurve& ring = blocks.ring.at(temperature);
    band = -1;
    for (int k = 0; k < 32; ++k) {
        double supply = blocks.vring_at(k, vpre);
        double made = supply < ring.freq.x.front() ? 0 : ring.freq(supply);
        if (made <= target)
            band = k;
    }
    if (band < 0)
        return false;
    return control_for(blocks, temperature, band, target, 0.0, 1.0, control);
}

// The search's band and control voltage for N, the band it may keep within one count of the
// target, and the ring's slope against vctrl there, from the block curves alone.
int command_calibrate(const Blocks& blocks, int ratio)
{
    int band;
    double control;
    if (!calibrate(blocks, blocks.temperature, ratio, band, control))
        throw Error("no band at vpre for N = " + std::to_string(ratio));
    const RingCurve& ring = blocks.ring.at(blocks.temperature);
    auto made = [&](int k, double v) {
        double supply = blocks.vring_at(k, v);
        return supply < ring.freq.x.front() ? 0.0 : ring.freq(supply);
    };
    double target = ratio / blocks.ref_period;
    double vpre = blocks.precharge_at(blocks.temperature);
    int kept = band < 31 && made(band + 1, vpre) <= target * (1 + 1.0 / 32) ? band + 1 : band;
    double slope = (made(band, control + 2e-3) - made(band, control - 2e-3)) / 4e-3;
    std::printf("band = %d\nkept_band = %d\nvctrl_v = %.5f\nslope_hz_per_v = %.6e\n", band, kept, control, slope);
    return 0;
}

// ---------------------------------------------------------------- runs with the logic

struct Change {
    int from = 0, to = 0;
    double relock = 0;        // write to settled within 100 ps
    double gate = 0;          // write to out_en
    double open = 0;          // write to the first whole pulse at the tile
    double pulse = 0;         // shortest pulse at the tile from the write on
    int band = 0;             // band once locked
    double first = 0;         // phase error of the first fb edge after the release
};

class Chain {
public:
    Chain(const Blocks& blocks, int temperature, Overrides gear)
        : sim(blocks, temperature, true, gear), blocks_(blocks)
    {
        sim.analog.settle(blocks.precharge_at(temperature));
        sim.release_reset(5 * blocks.ref_period + 3e-9);
        wait_lock(30e-6, "the search after reset");
        point_ = 0;
    }

    ~Chain() { total_events += sim.events; }

    Simulation sim;

    // a register write a few ns after a ref edge, then the writer's gap
    double write(int address, int data)
    {
        double period = blocks_.ref_period;
        double at = (std::ceil(sim.analog.time / period) + 1) * period + 3e-9;
        sim.write(at, address, data);
        sim.run(at + 10 * period);
        return at;
    }

    // scale: the ring's speed over its measured curve from the write on; fraction: the ring's
    // phase within its cycle when the divider is armed (negative leaves it as it comes)
    Change change(int point, double longest, double scale = 1, double fraction = -1)
    {
        Change out;
        sim.analog.ring_scale = scale;
        sim.arm_fraction = fraction;
        out.from = point_;
        out.to = point;
        sim.pulse_min = 1e9;
        sim.out_en_rise = -1;
        sim.first_pulse = -1;
        double period = blocks_.ref_period;
        double at = (std::ceil(sim.analog.time / period) + 1) * period + 3e-9;
        sim.pulse_from = at;
        sim.pulse_to = 1e9;
        if (fraction >= 0)
            sim.arm_shift_after = at;
        sim.write(at, 0, point);
        sim.run(at + 10 * period);
        double locked = wait_lock(longest, "a change of point");
        // long enough after lock for the settled value over the last 25 samples
        double end = std::max(locked + 1.0e-6, at + 3e-6);
        sim.run(end);
        Settling found = settling(sim, at, end, period);
        out.relock = found.settle;
        out.gate = sim.out_en_rise - at;
        if (sim.first_pulse < 0)
            throw Error("no pulse reached the tile after a change of point");
        out.open = sim.first_pulse - at;
        out.pulse = sim.pulse_min;
        out.band = sim.logic_band();
        out.first = found.first;
        point_ = point;
        return out;
    }

    int point() const { return point_; }

private:
    const Blocks& blocks_;
    int point_ = 0;

    double wait_lock(double longest, const char* what)
    {
        double start = sim.analog.time;
        // lock must first be cleared by the change, so look for a rise after the write
        bool seen_low = !sim.lock();
        while (sim.analog.time < start + longest) {
            sim.run(sim.analog.time + 100e-9);
            if (!sim.lock())
                seen_low = true;
            else if (seen_low)
                return sim.analog.time;
        }
        throw Error(std::string("no lock within ") + std::to_string(longest * 1e6) + " us of " + what);
    }
};

// Every ordered pair of points once, as one walk (an Euler circuit of the complete digraph)
std::vector<int> all_pairs_walk()
{
    std::vector<std::vector<int>> left(points);
    for (int a = 0; a < points; ++a)
        for (int b = points - 1; b >= 0; --b)
            if (a != b)
                left[a].push_back(b);
    std::vector<int> stack{0}, walk;
    while (!stack.empty()) {
        int at = stack.back();
        if (!left[at].empty()) {
            int to = left[at].back();
            left[at].pop_back();
            stack.push_back(to);
        } else {
            walk.push_back(at);
            stack.pop_back();
        }
    }
    std::reverse(walk.begin(), walk.end());
    return walk;
}

struct Searched {
    std::vector<int> codes;
    std::vector<Change> changes;   // point 1 to 4 from the point before, then point 0 after forgetting
};

// Codes by search at every point: the search after reset gives point 0, a write each gives the
// rest, then all codes are forgotten and point 0 is searched again from a write.
Searched search_all(Chain& chain)
{
    Searched out;
    out.codes.assign(points, -1);
    out.codes[0] = chain.sim.logic_band();
    for (int point = 1; point < points; ++point) {
        Change c = chain.change(point, 20e-6);
        out.codes[point] = c.band;
        out.changes.push_back(c);
    }
    chain.write(6, 1);
    Change c = chain.change(0, 20e-6);
    out.codes[0] = c.band;
    out.changes.push_back(c);
    return out;
}

void restore(Chain& chain, const std::vector<int>& codes, int offset = 0)
{
    for (int point = 0; point < points; ++point)
        chain.write(1 + point, std::clamp(codes[point] + offset, 0, 31) | 0x80);
}

std::vector<Change> walk_pairs(Chain& chain, double longest, const std::vector<double>& scale = {},
                               double fraction = -1)
{
    auto speed = [&](int point) { return scale.empty() ? 1.0 : scale[point]; };
    std::vector<Change> found;
    std::vector<int> walk = all_pairs_walk();
    if (chain.point() != walk.front())
        chain.change(walk.front(), longest, speed(walk.front()));
    for (size_t i = 1; i < walk.size(); ++i)
        found.push_back(chain.change(walk[i], longest, speed(walk[i]), fraction));
    return found;
}

// The ring's phase when the divider is released moves the first fb edge anywhere over one ring
// period, so every pair is walked at these phases and the worst is kept.
const std::vector<double> arm_fractions = {0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875};

// The worst of every pair over the phases: each pair's slowest relock and shortest pulse
std::vector<Change> walk_phases(Chain& chain, const std::vector<int>& codes, int offset, double longest,
                                const std::vector<double>& scale = {})
{
    std::vector<Change> worst;
    for (double fraction : arm_fractions) {
        restore(chain, codes, offset);
        std::vector<Change> found = walk_pairs(chain, longest, scale, fraction);
        if (worst.empty()) {
            worst = found;
            continue;
        }
        for (size_t i = 0; i < found.size(); ++i) {
            double pulse = std::min(worst[i].pulse, found[i].pulse);
            double open = std::max(worst[i].open, found[i].open);
            if (found[i].relock > worst[i].relock)
                worst[i] = found[i];
            worst[i].pulse = pulse;
            worst[i].open = open;
        }
    }
    return worst;
}

// The search keeps a band whose fb count over 32 ref cycles is at most 32, so a stored code can
// make up to 33/32 of the point's frequency at vpre. For the worst stored code the ring is sped
// up until the searched code sits exactly there; the code stored is then one band above it.
const double count_resolution = 1.0 / 32;

std::vector<double> resolution_scale(const Blocks& blocks, int temperature, const std::vector<int>& codes)
{
    std::vector<double> scale(points, 1.0);
    double vpre = blocks.precharge_at(temperature);
    const RingCurve& ring = blocks.ring.at(temperature);
    for (int point = 0; point < points; ++point) {
        double supply = blocks.vring_at(codes[point], vpre);
        if (supply < ring.freq.x.front())
            throw Error("the searched code of point " + std::to_string(point) + " leaves the ring stopped at vpre");
        double target = (8 + 2 * point) / blocks.ref_period;
        scale[point] = std::max(1.0, (1 + count_resolution) * target / ring.freq(supply));
    }
    return scale;
}

void print_changes(const char* what, const std::vector<Change>& changes)
{
    for (const auto& c : changes)
        std::printf("# %s %d -> %d: relock %.3f us, out_en %.3f us, open %.3f us, band %d, first error %.0f ps, shortest pulse "
                    "%.0f ps\n", what, c.from, c.to, c.relock * 1e6, c.gate * 1e6, c.open * 1e6, c.band, c.first * 1e12,
                    c.pulse < 1 ? c.pulse * 1e12 : -1.0);
}

double worst_open(const std::vector<Change>& changes)
{
    double worst = 0;
    for (const auto& c : changes)
        worst = std::max(worst, c.open);
    return worst;
}

double worst_relock(const std::vector<Change>& changes)
{
    double worst = 0;
    for (const auto& c : changes)
        worst = std::max(worst, c.relock);
    return worst;
}

// ---------------------------------------------------------------- commands

void command_linear(const Blocks& blocks, Overrides gear, double& bw_min, double& bw_max, double& pm_min,
                    double& pm_gear_min, bool table)
{
    auto found = loop_points(blocks, window_low, window_high, gear);
    if (found.empty())
        throw Error("no band holds any DVFS point in the usable window");
    bw_min = pm_min = pm_gear_min = 1e30;
    bw_max = 0;
    std::vector<bool> covered(17, false);
    for (const auto& p : found) {
        bw_min = std::min(bw_min, p.bandwidth);
        bw_max = std::max(bw_max, p.bandwidth);
        pm_min = std::min(pm_min, p.margin);
        pm_gear_min = std::min(pm_gear_min, p.margin_gear);
        covered[p.ratio] = true;
        if (table)
            std::printf("# N %2d band %2d: vctrl %.3f V, vring %.3f V, K_ring %.2f GHz/V, Icp %.2f uA (gear %.2f), "
                        "bw %.2f MHz, pm %.1f deg, fc %.2f MHz; geared bw %.2f MHz, pm %.1f deg\n",
                        p.ratio, p.band, p.vctrl, p.vring, p.k_ring * 1e-9, p.current * 1e6, p.current_gear * 1e6,
                        p.bandwidth * 1e-6, p.margin, p.crossover * 1e-6, p.bandwidth_gear * 1e-6, p.margin_gear);
    }
    for (int ratio = 8; ratio <= 16; ratio += 2)
        if (!covered[ratio])
            throw Error("no band holds N = " + std::to_string(ratio) + " in the usable window");
}

int command_bench(const Blocks& blocks, Overrides gear)
{
    double bw_min, bw_max, pm_min, pm_gear_min;
    command_linear(blocks, gear, bw_min, bw_max, pm_min, pm_gear_min, true);

    // searched codes and preset relocks at the corner
    Chain corner(blocks, blocks.temperature, gear);
    Searched searched = search_all(corner);
    std::printf("# codes searched at %d C:", blocks.temperature);
    for (int code : searched.codes)
        std::printf(" %d", code);
    std::printf("\n");
    print_changes("search", searched.changes);
    std::vector<Change> presets = walk_phases(corner, searched.codes, 0, 20e-6);
    print_changes("preset", presets);

    // the worst stored code: one band high plus the search's count resolution, every pair
    std::vector<Change> off = walk_phases(corner, searched.codes, 1, 20e-6,
                                          resolution_scale(blocks, blocks.temperature, searched.codes));
    print_changes("one band and a count high", off);

    // drift: codes from one temperature end, relocks at the other
    double drift_worst = 0, drift_pulse = 1e30, drift_open = 0;
    for (auto [stored, relocked] : {std::pair<int, int>{-40, 105}, std::pair<int, int>{105, -40}}) {
        std::vector<int> codes;
        if (stored == blocks.temperature) {
            codes = searched.codes;
        } else {
            Chain calibration(blocks, stored, gear);
            codes = search_all(calibration).codes;
        }
        Chain chain(blocks, relocked, gear);
        std::vector<Change> drift = walk_phases(chain, codes, 0, 30e-6);
        char what[64];
        std::snprintf(what, sizeof what, "drift %d C codes at %d C", stored, relocked);
        print_changes(what, drift);
        drift_worst = std::max(drift_worst, worst_relock(drift));
        drift_open = std::max(drift_open, worst_open(drift));
        for (const auto& c : drift)
            if (c.pulse < 1)
                drift_pulse = std::min(drift_pulse, c.pulse);
    }

    double search_worst = worst_relock(searched.changes);
    std::printf("bw_min_mhz = %.3f\n", bw_min * 1e-6);
    std::printf("bw_max_mhz = %.3f\n", bw_max * 1e-6);
    std::printf("pm_min_deg = %.2f\n", pm_min);
    std::printf("pm_gear_min_deg = %.2f\n", pm_gear_min);
    std::printf("relock_preset_max_us = %.3f\n", worst_relock(presets) * 1e6);
    std::printf("relock_code_error_max_us = %.3f\n", worst_relock(off) * 1e6);
    std::printf("relock_drift_max_us = %.3f\n", drift_worst * 1e6);
    if (drift_pulse < 1e29)
        std::printf("drift_pulse_min_ps = %.1f\n", drift_pulse * 1e12);
    else
        throw Error("no pulse reached the tile in the drift relocks");
    std::printf("relock_search_max_us = %.3f\n", search_worst * 1e6);
    std::printf("gate_open_max_us = %.3f\n", std::max(worst_open(presets), drift_open) * 1e6);
    return 0;
}

int command_step(const Blocks& blocks, Overrides gear, int ratio, double length, int band, double control,
                 double start_offset)
{
    if (ratio < 8 || ratio > 16 || ratio % 2 != 0)
        throw Error("--ratio must be 8, 10, 12, 14 or 16");
    if (!(length > 0))
        throw Error("--length must be positive");
    if (!(std::abs(start_offset) <= 0.05))
        throw Error("--start-offset must be a fraction within +-0.05");
    if (band < 0) {
        if (!calibrate(blocks, blocks.temperature, ratio, band, control))
            throw Error("no band at vpre for N = " + std::to_string(ratio));
    }

    // start offset, through the ring's own slope at the band and point
    double slope = 0;
    if (start_offset != 0) {
        const RingCurve& ring = blocks.ring.at(blocks.temperature);
        auto made = [&](double v) {
            double supply = blocks.vring_at(band, v);
            return supply < ring.freq.x.front() ? 0.0 : ring.freq(supply);
        };
        slope = (made(control + 2e-3) - made(control - 2e-3)) / 4e-3;
        if (!(slope > 0))
            throw Error("the ring does not run at band " + std::to_string(band) + " and this vctrl");
        control += start_offset * ratio / blocks.ref_period / slope;
        if (!(control > 0 && control < blocks.vdd))
            throw Error("--start-offset moves vctrl outside the supply");
    }
    const double release = 65e-9, step = 1e-9;
    auto prepare = [&](Simulation& sim) {
        Lines held;
        held.band = band;
        held.ratio = ratio;
        held.pre = false;
        sim.analog.lines = held;
        sim.analog.settle(control);
        Lines closed = held;
        closed.div_rst = closed.pfd_rst = false;
        closed.cp_en = true;
        sim.schedule.push_back({release, closed});
    };

    // the same run without a reference gives the first fb edge
    Simulation dry(blocks, blocks.temperature, false, gear);
    prepare(dry);
    dry.ref_start = 1.0;
    dry.run(release + 100e-9);
    if (dry.fb_edges.empty())
        throw Error("no fb edge within 100 ns of the release");

    Simulation sim(blocks, blocks.temperature, false, gear);
    prepare(sim);
    sim.ref_start = dry.fb_edges.front() + step;
    sim.run(release + length);
    total_events += dry.events + sim.events;
    write_series(sim, blocks.ref_period);
    Settling found = settling(sim, release, release + length, blocks.ref_period);
    std::printf("# N = %d, band %d, vctrl %.4f V, first fb edge %.3f ns after the release\n", ratio, band, control,
                (dry.fb_edges.front() - release) * 1e9);
    if (start_offset != 0)
        std::printf("# started %.3g off N x fref, vctrl moved by %.3f mV at %.4g MHz/V\n", start_offset,
                    start_offset * ratio / blocks.ref_period / slope * 1e3, slope * 1e-6);
    std::printf("peak_error_ps = %.1f\n", found.peak * 1e12);
    std::printf("settle_us = %.3f\n", found.settle * 1e6);
    std::printf("static_phase_ps = %.2f\n", found.value * 1e12);
    return 0;
}

int command_relock(const Blocks& blocks, Overrides gear, int from, int to, int code, int offset, double first_error,
                   bool resolution, double fraction)
{
    // the first fb edge after the divider's release (a gap of several ref periods), paired with
    // its nearest ref edge
    auto first_sample = [&](const Simulation& sim, double after) {
        const auto& ref = sim.ref_edges;
        const auto& fb = sim.fb_edges;
        for (std::size_t i = 1; i < fb.size(); ++i) {
            double edge = fb[i];
            if (edge < after || edge - fb[i - 1] < 5 * blocks.ref_period)
                continue;
            auto next = std::lower_bound(ref.begin(), ref.end(), edge);
            double nearest = next == ref.end() ? ref.back() : *next;
            if (next != ref.begin() && (next == ref.end() || edge - *(next - 1) <= *next - edge))
                nearest = *(next - 1);
            return edge - nearest;
        }
        throw Error("no fb edge after the write");
    };

    double first = 0;
    Change c;
    for (int pass = 0; pass < (std::isnan(first_error) ? 1 : 2); ++pass) {
        Chain chain(blocks, blocks.temperature, gear);
        double scale = 1;
        if (code < 0 || resolution) {
            if (to != 0)
                chain.change(to, 20e-6);
            std::vector<int> searched(points, chain.sim.logic_band());
            if (resolution)
                scale = resolution_scale(blocks, blocks.temperature, searched)[to];
            if (code < 0)
                code = std::clamp(searched[to] + offset, 0, 31);
        }
        if (chain.point() != from)
            chain.change(from, 20e-6);
        chain.write(1 + to, code | 0x80);
        double at = chain.sim.analog.time;
        c = chain.change(to, 20e-6, scale, fraction);
        first = first_sample(chain.sim, at);
        // The ring's phase at the release moves the first edge by as much and nothing before it,
        // within one ring period: a later phase in the cycle brings the first edge earlier.
        if (!std::isnan(first_error) && pass == 0) {
            double period = blocks.ref_period / (8 + 2 * to);
            fraction = chain.sim.armed_fraction + (first - first_error) / period;
            if (fraction < 0 || fraction >= 1) {
                std::printf("# a first error of %.0f ps is out of this change's reach\n", first_error * 1e12);
                fraction = std::clamp(fraction, 0.0, 0.999);
            }
        }
        write_series(chain.sim, blocks.ref_period);
    }
    std::printf("# locked at N = %d, write to point %d (N = %d) with code %d%s, first phase error %.0f ps\n",
                8 + 2 * from, to, 8 + 2 * to, code, resolution ? " and the count resolution" : "", first * 1e12);
    std::printf("relock_us = %.3f\n", c.relock * 1e6);
    std::printf("out_en_us = %.3f\n", c.gate * 1e6);
    std::printf("pulse_min_ps = %.1f\n", c.pulse * 1e12);
    return 0;
}

int command_gear(const Blocks& blocks, Overrides gear)
{
    double bw_min, bw_max, pm_min, pm_gear_min;
    command_linear(blocks, gear, bw_min, bw_max, pm_min, pm_gear_min, false);
    Chain chain(blocks, blocks.temperature, gear);
    Searched searched = search_all(chain);
    std::vector<Change> presets = walk_phases(chain, searched.codes, 0, 20e-6);
    print_changes("preset", presets);
    std::vector<Change> high = walk_phases(chain, searched.codes, 1, 20e-6,
                                           resolution_scale(blocks, blocks.temperature, searched.codes));
    print_changes("one band and a count high", high);
    std::printf("relock_preset_max_us = %.3f\n", worst_relock(presets) * 1e6);
    std::printf("relock_code_error_max_us = %.3f\n", worst_relock(high) * 1e6);
    std::printf("pm_gear_min_deg = %.2f\n", pm_gear_min);
    std::printf("pm_min_deg = %.2f\n", pm_min);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        std::string blocks_path, command;
        Overrides gear;
        int band = -1, code = -1, from = 0, to = 4, offset = 1, ratio = 12;
        double control = 0, first_error = std::nan(""), length = 1.6e-6, start_offset = 0;
        bool resolution = false;
        double fraction = -1;
        for (int i = 1; i < argc; ++i) {
            std::string word = argv[i];
            auto value = [&]() -> std::string {
                if (i + 1 >= argc)
                    throw Error(word + " needs a value");
                return argv[++i];
            };
            if (word == "--blocks")
                blocks_path = value();
            else if (word == "--gear-current")
                gear.current_ratio = std::stod(value());
            else if (word == "--gear-r")
                gear.r_ratio = std::stod(value());
            else if (word == "--ratio")
                ratio = std::stoi(value());
            else if (word == "--length")
                length = std::stod(value());
            else if (word == "--band")
                band = std::stoi(value());
            else if (word == "--vctrl")
                control = std::stod(value());
            else if (word == "--code")
                code = std::stoi(value());
            else if (word == "--from")
                from = std::stoi(value());
            else if (word == "--to")
                to = std::stoi(value());
            else if (word == "--offset")
                offset = std::stoi(value());
            else if (word == "--first-error")
                first_error = std::stod(value()) * 1e-12;
            else if (word == "--start-offset") {
                std::string text = value();
                std::size_t used = 0;
                try {
                    start_offset = std::stod(text, &used);
                } catch (const std::exception&) {
                    used = 0;
                }
                if (used == 0 || used != text.size())
                    throw Error("--start-offset needs a number, not " + text);
            } else if (word == "--phase")
                fraction = std::stod(value());
            else if (word == "--resolution")
                resolution = true;
            else if (word == "--series")
                series_path = value();
            else if (word == "--help" || word == "-h") {
                std::puts(usage);
                return 0;
            } else if (command.empty() && word[0] != '-')
                command = word;
            else
                throw Error("unknown argument " + word);
        }
        if (blocks_path.empty() || command.empty())
            throw Error(std::string("usage: ") + usage);
        if ((band >= 0) != (control > 0))
            throw Error("--band and --vctrl go together");
        Blocks blocks = Blocks::read(blocks_path);

        auto started = std::chrono::steady_clock::now();
        int status;
        if (command == "bench")
            status = command_bench(blocks, gear);
        else if (command == "step")
            status = command_step(blocks, gear, ratio, length, band, control, start_offset);
        else if (command == "calibrate")
            status = command_calibrate(blocks, ratio);
        else if (command == "relock")
            status = command_relock(blocks, gear, from, to, code, offset, first_error, resolution, fraction);
        else if (command == "gear")
            status = command_gear(blocks, gear);
        else if (command == "linear") {
            double a, b, c, d;
            command_linear(blocks, gear, a, b, c, d, true);
            std::printf("bw_min_mhz = %.3f\nbw_max_mhz = %.3f\npm_min_deg = %.2f\npm_gear_min_deg = %.2f\n", a * 1e-6,
                        b * 1e-6, c, d);
            status = 0;
        } else
            throw Error("unknown command " + command);
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
        std::printf("model_seconds = %.3f\n", seconds);
        if (total_events > 0)
            std::printf("events_per_s = %.0f\n", total_events / seconds);
        return status;
    } catch (const std::exception& error) {
        std::fflush(stdout);
        std::fprintf(stderr, "error: %s\n", error.what());
        return 1;
    }
}
