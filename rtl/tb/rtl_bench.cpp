// Self-checking scenarios of pomrel_ctrl, Verilated inside the event-driven loop model
#include "Vpomrel_ctrl.h"
#include "blocks.hpp"
#include "loop.hpp"
#include "verilated.h"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <deque>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <vector>

using namespace pomrel;

namespace {

// The model keeps its Verilated logic and its write queue private. We reach both through the
// explicit-instantiation rule for member pointers, so the bench can time the write port to the
// picosecond and read every output without changing the model.
template <typename Tag, typename Tag::type Member>
struct Reach {
    friend typename Tag::type get(Tag) { return Member; }
};

struct TopMember {
    using type = std::unique_ptr<Vpomrel_ctrl> Simulation::*;
    friend type get(TopMember);
};

struct WritesMember {
    using type = std::deque<Write> Simulation::*;
    friend type get(WritesMember);
};

template struct Reach<TopMember, &Simulation::top_>;
template struct Reach<WritesMember, &Simulation::writes_>;

const int points = 5;
const int window = 32;               // the search's count window in ref cycles
const int hold_cycles = 4;           // the writer's minimum high time
const int gap_cycles = 2;            // and its minimum low time between writes
const int gear_grace = 4;            // clean cycles lock must count after the gear's end
const int lock_count = 24;           // clean cycles of a preset's closed loop before lock
const int ref_lost_edges = 8;        // fb rises with no ref edge that flag a lost reference
const double shortest_pulse = 500e-12;
const double sample_phase = 0.3;     // outputs are read this share of a cycle after each ref edge

// Where a change of wr_en falls this close to a ref edge, the first synchroniser flop may take
// it at that edge or at the next one; a seeded draw decides.
const double setup_before = 150e-12;
const double hold_after = 50e-12;

struct Sample {
    long edge = 0;
    bool reset = false;
    int band = 0, seg = 0, bin = 0, m = 0;
    bool pre = false, gear = false, cp_en = false, pfd_rst = false, div_rst = false;
    bool out_en = false, lock = false, lol = false;
    Lines lines;

    bool searching() const { return !reset && pre && !div_rst; }
};

struct Capture {
    long edge;
    int address;
    int data;

    bool point() const { return address == 0 && data < points; }
};

// fb rate over the target, for a band at the precharge level
double fb_ratio(const Blocks& blocks, int band, int point)
{
    double vpre = blocks.precharge_at(blocks.temperature);
    const RingCurve& ring = blocks.ring.at(blocks.temperature);
    double supply = blocks.vring_at(band, vpre);
    double made = supply < ring.freq.x.front() ? 0.0 : ring.freq(supply);
    return made * blocks.ref_period / (2 * (point + 4));
}

// The highest band not faster than the target, or -1
int expected_code(const Blocks& blocks, int point)
{
    int found = -1;
    for (int band = 0; band < 32; ++band)
        if (fb_ratio(blocks, band, point) <= 1)
            found = band;
    return found;
}

// A band the count can keep: a count of one edge over the window either way is not resolved.
bool acceptable(const Blocks& blocks, int point, int code)
{
    const double slack = 1.5 / window;
    if (code < 0 || code > 31 || fb_ratio(blocks, code, point) > 1 + slack)
        return false;
    return code == 31 || fb_ratio(blocks, code + 1, point) > 1 - slack;
}

std::string micro(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.3f us", seconds * 1e6);
    return text;
}

struct Report {
    std::vector<std::string> misses;
    std::vector<std::string> notes;
    double simulated = 0;
    bool cut_short = false;      // a wait ran out, so the scenario did not reach its end
};

// One simulation: the loop model with the logic, the bench's writer, and the checks that hold
// in every scenario, made on every ref cycle.
class Run {
public:
    Run(const Blocks& base, Report& report, const std::function<void(Blocks&)>& alter = nullptr,
        unsigned seed = 1)
        : blocks(altered(base, alter)), sim(blocks, blocks.temperature, true), report_(report), random_(seed)
    {
        top_ = (sim.*get(TopMember())).get();
        writes_ = &(sim.*get(WritesMember()));
        period_ = blocks.ref_period;
        check_lines_ = blocks.logic_delay < sample_phase * period_;
        sim.analog.settle(blocks.precharge_at(blocks.temperature));
        sim.release_reset(edge_time(5) + period_ / 2);
    }

    ~Run() { report_.simulated += sim.analog.time; }

    Blocks blocks;
    Simulation sim;

    int searches = 0;
    int closures = 0;                         // cp_en rises, one for every preset that reaches release
    long closed_edge = -1;                    // the latest of them
    int draws = 0;                            // wr_en changes inside the first flop's window
    std::vector<std::vector<int>> trials;     // trial bands of every search
    std::vector<long> lock_rises;

    const Sample& last() const { return samples_.back(); }
    long edge() const { return next_edge_ - 1; }
    double period() const { return period_; }

    double edge_time(long k) const
    {
        double at = sim.ref_start + k * period_;
        return at >= sim.ref_shift_from ? at + sim.ref_shift : at;
    }

    void note(const std::string& text) { report_.notes.push_back(text); }

    void miss(const std::string& text)
    {
        report_.misses.push_back("at " + micro(sim.analog.time) + ": " + text);
    }

    bool expect(bool condition, const std::string& text)
    {
        if (!condition)
            miss(text);
        return condition;
    }

    // ---------------------------------------------------------------- time

    void step()
    {
        long k = next_edge_++;
        sim.run(edge_time(k) + sample_phase * period_);
        Sample s = read(k);
        check(s);
        samples_.push_back(s);
    }

    void cycles(long count)
    {
        for (long i = 0; i < count; ++i)
            step();
    }

    void until_edge(long k)
    {
        while (next_edge_ <= k)
            step();
    }

    // steps until the condition holds on a sample, at most limit cycles
    bool wait(const std::function<bool(const Sample&)>& done, long limit, const std::string& what)
    {
        for (long i = 0; i < limit; ++i) {
            step();
            if (done(last()))
                return true;
        }
        miss(what + " did not come within " + std::to_string(limit) + " ref cycles");
        report_.cut_short = true;
        return false;
    }

    // the next rise of lock, with the output opening on it
    bool wait_lock(long limit, const std::string& what)
    {
        size_t seen = lock_rises.size();
        return wait([&](const Sample& s) { return lock_rises.size() > seen && s.lock && s.out_en; }, limit,
                    "lock after " + what);
    }

    // ---------------------------------------------------------------- writer

    // wr_en high from at for hold ref cycles with address and data steady; afterwards the writer
    // lets go of both. Returns the edge on which the logic acts on the write.
    long write(double at, int address, int data, int hold = hold_cycles)
    {
        if (at < sim.analog.time || at < write_free_ - 1e-12)
            throw Error("the bench scheduled a write before the writer was free");
        double rise = drawn(at), fall = drawn(at + hold * period_);
        writes_->push_back({rise, address, (data & 0xff) | 0x100});
        writes_->push_back({fall, static_cast<int>(random_() % 8), static_cast<int>(random_() % 256)});
        write_free_ = at + (hold + gap_cycles) * period_;
        long capture = edge_after(rise) + 2;
        captures_.push_back({capture, address, data});
        return capture;
    }

    // a write a few ns after the next free ref edge, run until the logic has acted on it
    long write_next(int address, int data)
    {
        double earliest = std::max(sim.analog.time, write_free_);
        long capture = write(edge_time(edge_after(earliest)) + 3e-9, address, data);
        until_edge(capture);
        return capture;
    }

    // writes back to back at the minimums, the first rising at at; runs until the last is taken
    long train(double at, const std::vector<std::pair<int, int>>& list)
    {
        long capture = -1;
        for (auto [address, data] : list) {
            capture = write(at, address, data);
            at += (hold_cycles + gap_cycles) * period_;
        }
        until_edge(capture);
        return capture;
    }

    // the stored codes to addresses 1 to 5, then the point, all during the power-up wait
    void restore(const int* codes, int point, bool search_on_loss = false)
    {
        std::vector<std::pair<int, int>> list;
        for (int p = 0; p < points; ++p)
            if (codes[p] >= 0)
                list.push_back({1 + p, 0x80 | codes[p]});
        if (search_on_loss)
            list.push_back({6, 0x02});
        list.push_back({0, point});
        train(edge_time(8) + 3e-9, list);
    }

    // reset asserted now for a few cycles, released between two ref edges
    void pulse_reset(int length = 3)
    {
        sim.assert_reset(sim.analog.time);
        in_reset_ = true;
        release_edge_ = next_edge_ + length;
        sim.release_reset(edge_time(release_edge_) - period_ / 2);
        write_free_ = std::max(write_free_, edge_time(release_edge_ + 2));
    }

    // ---------------------------------------------------------------- checks at a scenario's end

    void check_locked(int point, int code, const std::string& where)
    {
        const Sample& s = last();
        expect(s.lock && s.out_en, where + ": not locked with the output open");
        expect(!s.lol, where + ": lol high");
        expect(s.m == point + 4, where + ": ratio " + std::to_string(2 * s.m) + " for point " + std::to_string(point));
        expect(s.band == code, where + ": band " + std::to_string(s.band) + " in use, code " + std::to_string(code)
                                   + " expected");
    }

    void check_failed(const std::string& where)
    {
        const Sample& s = last();
        expect(s.lol, where + ": lol low");
        expect(!s.lock, where + ": lock high");
        expect(!s.out_en, where + ": output not gated");
        expect(s.pre && !s.cp_en && s.pfd_rst && s.div_rst, where + ": loop not left open");
    }

    // nothing moves for the given time: no search or preset starts again by itself
    void check_still(long count, const std::string& where)
    {
        Sample before = last();
        int searched = searches;
        for (long i = 0; i < count; ++i) {
            step();
            const Sample& s = last();
            if (s.band != before.band || s.m != before.m || s.pre != before.pre || s.cp_en != before.cp_en
                || s.pfd_rst != before.pfd_rst || s.div_rst != before.div_rst || s.out_en != before.out_en
                || s.lock != before.lock || s.lol != before.lol) {
                miss(where + ": the logic moved on its own");
                return;
            }
        }
        expect(searches == searched, where + ": a search started on its own");
    }

private:
    Report& report_;
    std::mt19937 random_;
    Vpomrel_ctrl* top_ = nullptr;
    std::deque<Write>* writes_ = nullptr;
    double period_ = 0;
    bool check_lines_ = true;

    std::vector<Sample> samples_;
    std::vector<Capture> captures_;
    long next_edge_ = 0;
    double write_free_ = 0;
    int point_ = 0;                  // the latest point written, as the logic must track it
    bool in_reset_ = false;
    long release_edge_ = -1;

    static Blocks altered(const Blocks& base, const std::function<void(Blocks&)>& alter)
    {
        Blocks copy = base;
        if (alter)
            alter(copy);
        return copy;
    }

    long edge_after(double at) const
    {
        long k = static_cast<long>(std::floor((at - sim.ref_start) / period_));
        while (k > 0 && edge_time(k - 1) > at)
            --k;
        while (edge_time(k) <= at)
            ++k;
        return k;
    }

    double drawn(double at)
    {
        long k = edge_after(at - hold_after);
        double edge = edge_time(k);
        if (at > edge - setup_before && at < edge + hold_after) {
            ++draws;
            return random_() % 2 ? edge - 1e-12 : edge + 1e-12;
        }
        return at;
    }

    Sample read(long k) const
    {
        Sample s;
        s.edge = k;
        s.reset = !top_->rst_ni;
        s.band = top_->band_o;
        s.seg = top_->seg_o;
        s.bin = top_->bin_o;
        s.m = top_->m_o;
        s.pre = top_->pre_o;
        s.gear = top_->gear_o;
        s.cp_en = top_->cp_en_o;
        s.pfd_rst = top_->pfd_rst_o;
        s.div_rst = top_->div_rst_o;
        s.out_en = top_->out_en_o;
        s.lock = top_->lock_o;
        s.lol = top_->lol_o;
        s.lines = sim.analog.lines;
        return s;
    }

    void check(const Sample& s)
    {
        Sample p = samples_.empty() ? s : samples_.back();
        const std::string at = "edge " + std::to_string(s.edge) + ": ";

        if (in_reset_ && s.edge >= release_edge_ + 2)
            in_reset_ = false;
        if (s.reset)
            point_ = 0;

        // reset values
        if (s.reset) {
            expect(s.band == 0 && s.m == 4 && s.pre && !s.gear && !s.cp_en && s.pfd_rst && s.div_rst && !s.out_en
                       && !s.lock && !s.lol,
                   at + "outputs not at their reset values in reset");
        }

        // band lines as the DAC decodes them
        int segments = 0;
        for (int i = 0; i < 7; ++i)
            segments += (s.seg >> i) & 1;
        expect(s.seg == (1 << segments) - 1, at + "segment lines not a thermometer code");
        expect(segments * 4 + s.bin == s.band, at + "segment and binary lines disagree with the band");
        expect(s.m >= 4 && s.m <= 8, at + "ratio out of range");
        if (check_lines_) {
            expect(s.lines.band == s.band && s.lines.ratio == 2 * s.m && s.lines.out_en == s.out_en
                       && s.lines.pfd_rst == s.pfd_rst && s.lines.div_rst == s.div_rst && s.lines.cp_en == s.cp_en,
                   at + "the analog part does not see the logic's lines");
        }

        // the gate opens only at lock, and only on a closed loop
        if (s.out_en && !p.out_en)
            expect(s.lock && !p.lock, at + "out_en rose without lock rising");
        if (s.out_en)
            expect(!s.pre && s.cp_en && !s.pfd_rst && !s.div_rst && !s.gear, at + "out_en high with the loop open");

        // lock counted only in a preset's closed loop, and rising a few cycles after the gear
        bool rose = s.lock && !p.lock;
        if (rose) {
            lock_rises.push_back(s.edge);
            expect(s.m == point_ + 4, at + "lock on ratio " + std::to_string(2 * s.m) + " after a write of point "
                                          + std::to_string(point_));
            bool counted = s.edge >= lock_count + 2 && !p.out_en;
            for (long j = s.edge - lock_count - 1; counted && j <= s.edge - 3; ++j) {
                const Sample& w = samples_[j];
                counted = !w.reset && !w.pre && w.cp_en && !w.pfd_rst && !w.div_rst && !w.out_en;
            }
            expect(counted, at + "lock rose without " + std::to_string(lock_count) + " cycles of a preset's closed loop behind it");
            bool after_gear = !s.gear;
            for (long j = s.edge - gear_grace - 2; after_gear && j < s.edge; ++j)
                after_gear = !samples_[j].gear;
            expect(after_gear, at + "lock rose within " + std::to_string(gear_grace) + " cycles of the gear's end");
        }

        if (s.cp_en && !p.cp_en) {
            ++closures;
            closed_edge = s.edge;
        }

        // searches and their trial bands
        if (s.searching()) {
            bool restarted = false;
            for (const Capture& c : captures_)
                restarted |= c.edge == s.edge && c.point();
            if (!p.searching() || restarted) {
                ++searches;
                trials.push_back({});
            }
            if (trials.back().empty() || trials.back().back() != s.band)
                trials.back().push_back(s.band);
        }

        // writes on the edge they take effect
        bool cleared = s.reset;
        for (const Capture& c : captures_) {
            if (c.edge != s.edge || in_reset_)
                continue;
            if (c.point()) {
                point_ = c.data;
                cleared = true;
                expect(!s.out_en && !s.lock && !s.lol && s.pre && !s.cp_en && !s.gear && s.pfd_rst,
                       at + "a write of point " + std::to_string(c.data) + " did not clear lock and open the loop");
            } else if (p.lock && p.out_en && !(c.address == 6 && (c.data & 1))) {
                expect(s.lock && s.out_en && s.lol == p.lol && s.m == p.m && s.band == p.band && s.pre == p.pre
                           && s.cp_en == p.cp_en && s.pfd_rst == p.pfd_rst && s.div_rst == p.div_rst,
                       at + "a write to address " + std::to_string(c.address) + " of " + std::to_string(c.data)
                           + " disturbed the running point");
            }
        }
        if (p.lol && !s.lol)
            expect(cleared, at + "lol fell without a write of a point or a reset");
    }
};

// ---------------------------------------------------------------- scenarios

struct Bench {
    const Blocks& blocks;
    int codes[points];       // codes the searches found, the writer's calibration
    std::vector<std::pair<std::string, std::function<void(Report&)>>> list;

    void add(const std::string& name, std::function<void(Report&)> body) { list.push_back({name, std::move(body)}); }
};

std::string band_list(const std::vector<int>& bands)
{
    std::string text;
    for (int band : bands)
        text += (text.empty() ? "" : " ") + std::to_string(band);
    return text;
}

void scale_ring(Blocks& blocks, double factor)
{
    for (auto& [temperature, ring] : blocks.ring)
        for (double& f : ring.freq.y)
            f *= factor;
}

// the same frequency at every supply, band 0 included
void flat_ring(Blocks& blocks, double frequency)
{
    for (auto& [temperature, ring] : blocks.ring)
        ring.freq = Curve{{0.0, 2 * blocks.vdd}, {frequency, frequency}};
}

// ring stopped below the given supply
void stop_ring_below(Blocks& blocks, double supply)
{
    for (auto& [temperature, ring] : blocks.ring) {
        Curve cut;
        for (size_t i = 0; i < ring.freq.x.size(); ++i)
            if (ring.freq.x[i] >= supply) {
                cut.x.push_back(ring.freq.x[i]);
                cut.y.push_back(ring.freq.y[i]);
            }
        ring.freq = cut;
    }
}

// pump currents, normal and in gear, scaled at every ratio
void scale_pump(Blocks& blocks, double factor)
{
    for (int ratio = 8; ratio <= 16; ratio += 2)
        for (int gear = 0; gear < 2; ++gear) {
            for (double& current : blocks.pump_up[ratio][gear].y)
                current *= factor;
            for (double& current : blocks.pump_down[ratio][gear].y)
                current *= factor;
        }
}

void search_point(Bench& bench, int point, Report& report)
{
    Run run(bench.blocks, report);
    run.restore(std::vector<int>(points, -1).data(), point);
    if (!run.wait_lock(1000, "the power-up search"))
        return;
    run.cycles(20);
    int code = run.last().band;
    run.expect(run.searches == 1, "expected one search, saw " + std::to_string(run.searches));
    run.expect(acceptable(bench.blocks, point, code),
               "search kept band " + std::to_string(code) + " (trials " + band_list(run.trials.back())
                   + "), the ring's curve gives " + std::to_string(expected_code(bench.blocks, point)));
    run.check_locked(point, code, "after the search");
    run.note("trials " + band_list(run.trials.back()) + ", kept " + std::to_string(code));
    if (acceptable(bench.blocks, point, code))
        bench.codes[point] = code;

    // leave for a point with no code and come back: the found code is preset, no search
    int other = (point + 1) % points;
    run.write_next(0, other);
    if (!run.wait_lock(1000, "the search at point " + std::to_string(other)))
        return;
    run.write_next(0, point);
    if (!run.wait_lock(200, "the return to point " + std::to_string(point)))
        return;
    run.check_locked(point, code, "back at the searched point");
    run.expect(run.searches == 2 && run.closures == 3, "the stored code was not used on return");
}

void preset_pair(Bench& bench, int from, int to, Report& report)
{
    Run run(bench.blocks, report);
    run.restore(bench.codes, from);
    if (!run.wait_lock(300, "the power-up preset"))
        return;
    run.cycles(20);
    run.check_locked(from, bench.codes[from], "at the first point");
    run.write_next(0, to);
    if (!run.wait_lock(200, "the change of point"))
        return;
    run.cycles(50);
    run.check_locked(to, bench.codes[to], "at the second point");
    run.expect(run.searches == 0, "a preset between stored codes ran a search");
}

// a calibration that can't succeed: one search, then lol and nothing more until the next write
void calibration_fails(Bench& bench, int point, const std::function<void(Blocks&)>& ring,
                       const std::vector<int>& trials, Report& report)
{
    Run run(bench.blocks, report, ring);
    run.restore(std::vector<int>(points, -1).data(), point);
    if (!run.wait([](const Sample& s) { return s.lol; }, 600, "lol after the failed search"))
        return;
    run.check_failed("after the search");
    run.expect(run.searches == 1 && run.trials.back() == trials,
               "search trials " + band_list(run.trials.back()) + ", expected " + band_list(trials));
    run.check_still(1500, "after the failed search");

    // the code was not stored: the next write searches again
    run.write_next(0, point);
    run.expect(!run.last().lol, "lol not cleared by the write");
    if (!run.wait([](const Sample& s) { return s.lol; }, 600, "lol after the second search"))
        return;
    run.check_failed("after the second search");
    run.expect(run.searches == 2, "expected a second search, saw " + std::to_string(run.searches) + " in all");
}

// a preset after a search that never locks fails the calibration, with no loop between the two
void preset_never_locks(Bench& bench, Report& report)
{
    const int point = 3;
    Run run(bench.blocks, report, [](Blocks& blocks) { scale_pump(blocks, 0); });
    run.restore(bench.codes, point);
    if (!run.wait([](const Sample& s) { return s.lol; }, 1000, "lol after the stored preset, search and preset"))
        return;
    run.check_failed("after the preset that never locked");
    run.expect(run.searches == 1, "expected one search after the stored code failed, saw " + std::to_string(run.searches));
    run.expect(run.lock_rises.empty(), "lock rose with no pump current");
    run.check_still(1500, "after the failed calibration");

    // the failed code is not kept: the next write searches
    run.write_next(0, point);
    run.wait([](const Sample& s) { return s.lol; }, 1000, "lol after the next write");
    run.expect(run.searches == 2, "the next write did not search, " + std::to_string(run.searches) + " searches");
}

// a dead ring (design review, DR2): every trial ends by the ref-domain time-out and counts 0
void fb_stopped(Bench& bench, Report& report)
{
    Run run(bench.blocks, report, [](Blocks& blocks) { stop_ring_below(blocks, 1e3); });
    const int point = 2;
    run.restore(std::vector<int>(points, -1).data(), point);
    if (!run.wait([](const Sample& s) { return s.searching(); }, 200, "the power-up search"))
        return;
    long start = run.edge();
    if (!run.wait([](const Sample& s) { return s.lol; }, 600, "the end of the search"))
        return;
    run.check_failed("after the search on a dead ring");
    run.expect(run.trials.back() == std::vector<int>{16, 24, 28, 30, 31},
               "trials " + band_list(run.trials.back()) + " on a dead ring");
    run.expect(run.edge() - start < 5 * 70, "the search took " + std::to_string(run.edge() - start) + " ref cycles");
    run.check_still(500, "after the search on a dead ring");
}

// bands below the searched one dead: their trials read as too slow and the search still lands
void fb_dead_low_bands(Bench& bench, Report& report)
{
    const int point = 2;
    int code = bench.codes[point];
    double vpre = bench.blocks.precharge_at(bench.blocks.temperature);
    double cut = (bench.blocks.vring_at(code - 1, vpre) + bench.blocks.vring_at(code - 2, vpre)) / 2;
    Run run(bench.blocks, report, [&](Blocks& blocks) { stop_ring_below(blocks, cut); });
    run.restore(std::vector<int>(points, -1).data(), point);
    if (!run.wait_lock(1000, "the search"))
        return;
    run.check_locked(point, code, "after the search with dead bands below");
}

// fb at 2.4 x ref on the first trial must not wrap the count (design review, DR10)
void fb_fast(Bench& bench, Report& report)
{
    const int point = 0;
    double factor = 2.4 / fb_ratio(bench.blocks, 16, point);
    Run run(bench.blocks, report, [&](Blocks& blocks) { scale_ring(blocks, factor); });
    int code = expected_code(run.blocks, point);
    run.restore(std::vector<int>(points, -1).data(), point);
    if (code < 0) {
        run.wait([](const Sample& s) { return s.lol; }, 1000, "lol with every band too fast");
        run.check_failed("with every band too fast");
        return;
    }
    if (!run.wait_lock(1000, "the search at 2.4 x ref"))
        return;
    run.note("fb at " + std::to_string(fb_ratio(run.blocks, 16, point)).substr(0, 4) + " x ref on band 16, trials "
             + band_list(run.trials.at(0)));
    run.expect(run.trials.at(0).size() > 1 && run.trials[0][1] == 8,
               "the 2.4 x ref trial of band 16 was kept (trials " + band_list(run.trials[0]) + ")");
    run.expect(acceptable(run.blocks, point, run.last().band),
               "search kept band " + std::to_string(run.last().band) + ", the scaled ring gives " + std::to_string(code));
}

// writes of points 5 to 7, to address 7 and of codes without their valid bit
void bad_writes(Bench& bench, Report& report)
{
    Run run(bench.blocks, report);
    run.restore(bench.codes, 2);
    if (!run.wait_lock(300, "the power-up preset"))
        return;
    run.cycles(20);
    for (auto [address, data] : std::vector<std::pair<int, int>>{{0, 5}, {0, 6}, {0, 7}, {0, 0x80}, {0, 0xff},
                                                                 {7, 0x00}, {7, 0x03}, {7, 0xff}})
        run.write_next(address, data);
    run.cycles(40);
    run.check_locked(2, bench.codes[2], "after ignored writes");

    // a code without its valid bit forgets that point's calibration
    run.write_next(4, bench.codes[3]);
    run.cycles(10);
    run.check_locked(2, bench.codes[2], "after a code write to another point");
    run.write_next(0, 3);
    if (!run.wait_lock(1000, "the change to the point whose code was cleared"))
        return;
    run.expect(run.searches == 1, "a point with an invalid code was preset");
    run.check_locked(3, run.last().band, "after the search");
    run.expect(acceptable(bench.blocks, 3, run.last().band), "the search kept an unusable band");
    run.write_next(0, 1);
    if (run.wait_lock(200, "the change to point 1"))
        run.check_locked(1, bench.codes[1], "at point 1 after the bad writes");
}

void forget_codes(Bench& bench, Report& report)
{
    Run run(bench.blocks, report);
    run.restore(bench.codes, 1);
    if (!run.wait_lock(300, "the power-up preset"))
        return;
    run.write_next(6, 0x01);
    run.cycles(10);
    run.check_locked(1, bench.codes[1], "after forgetting the codes");
    run.write_next(0, 4);
    if (!run.wait_lock(1000, "the change after forgetting"))
        return;
    run.expect(run.searches == 1, "a forgotten code was preset");
}

// A second write taken some cycles into the first one's preset, or some cycles from the edge on
// which the first change would lock (design review, DR17)
void write_during_preset(Bench& bench, long step, bool from_lock, Report& report)
{
    auto start = [&](Run& run) {
        run.restore(bench.codes, 0);
        run.wait_lock(300, "the power-up preset");
        run.cycles(20);
        return run.write(run.edge_time(run.edge() + 1) + 3e-9, 0, 4);
    };

    bool relock = from_lock && step > 0;

    // the lock edge comes from the same run without the second write
    if (from_lock) {
        Report dry;
        Run first(bench.blocks, dry);
        long capture = start(first);
        if (!first.wait_lock(300, "the first change")) {
            report.misses.push_back("the run without the second write did not lock");
            report.cut_short = true;
            return;
        }
        step += first.edge() - capture;
    }

    Run run(bench.blocks, report);
    long capture = start(run);
    run.expect(step >= hold_cycles + gap_cycles, "step too short for the writer");
    run.write(run.edge_time(capture + step - 3) + 3e-9, 0, 2);
    run.note("second write on cycle " + std::to_string(step) + " of the first change");
    run.until_edge(capture + step);
    if (!run.wait_lock(300, "the restarted preset"))
        return;
    run.cycles(50);
    run.check_locked(2, bench.codes[2], "after the second write");
    run.expect(run.searches == 0, "a search ran");
    size_t rises = relock ? 3 : 2;
    run.expect(run.lock_rises.size() == rises, std::to_string(run.lock_rises.size()) + " lock rises, expected "
                                                   + std::to_string(rises));
}

// a write during a search: to a point with a code it presets, else it searches the new point
void write_during_search(Bench& bench, bool valid, Report& report)
{
    Run run(bench.blocks, report);
    int codes[points];
    std::copy(bench.codes, bench.codes + points, codes);
    codes[0] = -1;
    if (!valid)
        codes[4] = -1;
    run.restore(codes, 0);
    if (!run.wait([&](const Sample&) { return run.searches == 1 && run.trials[0].size() == 3; }, 300,
                  "the third trial"))
        return;
    run.write_next(0, 4);
    if (!run.wait_lock(1000, "the write during the search"))
        return;
    run.cycles(20);
    if (valid) {
        run.check_locked(4, bench.codes[4], "after the write");
        run.expect(run.searches == 1, "the search ran on after a write of a stored point");
    } else {
        run.check_locked(4, run.last().band, "after the write");
        run.expect(run.searches == 2 && run.trials[1].front() == 16, "the search did not restart");
        run.expect(acceptable(bench.blocks, 4, run.last().band), "the restarted search kept an unusable band");
    }

    // the aborted search stored nothing
    run.write_next(0, 0);
    run.wait_lock(1000, "the return to point 0");
    run.expect(run.searches == (valid ? 2 : 3), "point 0 was preset from an aborted search");
}

void reset_during_power_up(Bench& bench, Report& report)
{
    Run run(bench.blocks, report);
    run.restore(bench.codes, 1);
    run.cycles(5);
    run.pulse_reset();
    int closed = run.closures;
    run.cycles(10);
    run.write_next(0, 1);
    if (!run.wait_lock(1000, "power-up after the reset"))
        return;
    run.expect(run.searches == 1 && run.closures == closed + 1, "codes written before the reset were kept");
    run.check_locked(1, run.last().band, "after the reset");
    run.expect(acceptable(bench.blocks, 1, run.last().band), "the search kept an unusable band");
}

void reset_during_search(Bench& bench, Report& report)
{
    Run run(bench.blocks, report);
    run.restore(std::vector<int>(points, -1).data(), 3);
    if (!run.wait([&](const Sample&) { return run.searches == 1 && run.trials[0].size() == 3; }, 300,
                  "the third trial"))
        return;
    run.pulse_reset();
    int closed = run.closures;
    if (!run.wait_lock(1000, "power-up after the reset"))
        return;
    run.expect(run.searches == 2 && run.closures == closed + 1, "expected a new search at point 0 and its preset");
    run.check_locked(0, run.last().band, "after the reset");
}

void reset_during_preset(Bench& bench, Report& report)
{
    Run run(bench.blocks, report);
    run.restore(bench.codes, 0);
    if (!run.wait_lock(300, "the power-up preset"))
        return;
    long capture = run.write_next(0, 4);
    run.until_edge(capture + 15);
    run.pulse_reset();
    int closed = run.closures;
    if (!run.wait_lock(1000, "power-up after the reset"))
        return;
    run.expect(run.searches == 1 && run.closures == closed + 1, "the table was not cleared by reset");
    run.check_locked(0, run.last().band, "after the reset");
}

void reset_while_locked(Bench& bench, Report& report)
{
    Run run(bench.blocks, report);
    run.restore(bench.codes, 2);
    if (!run.wait_lock(300, "the power-up preset"))
        return;
    run.cycles(30);
    run.pulse_reset(1);
    int closed = run.closures;
    if (!run.wait_lock(1000, "power-up after the reset"))
        return;
    run.expect(run.searches == 1 && run.closures == closed + 1, "the table was not cleared by reset");
    run.check_locked(0, run.last().band, "after the reset");
}

void reset_after_failure(Bench& bench, Report& report)
{
    const double factor = 0.2;
    Run run(bench.blocks, report, [&](Blocks& blocks) { scale_ring(blocks, factor); });
    run.restore(std::vector<int>(points, -1).data(), 4);
    if (!run.wait([](const Sample& s) { return s.lol; }, 600, "lol after the failed search"))
        return;
    run.cycles(100);

    // the ring back to its own curve, as after a supply or temperature change
    scale_ring(run.blocks, 1 / factor);
    run.pulse_reset();
    run.cycles(1);
    run.expect(!run.last().lol, "lol survived the reset");
    if (!run.wait_lock(1000, "power-up after the reset"))
        return;
    run.check_locked(0, run.last().band, "after the reset");
    run.expect(acceptable(bench.blocks, 0, run.last().band), "the search kept an unusable band");
}

// loss of lock by a step of the reference's phase
void loss_of_lock(Bench& bench, bool search, Report& report)
{
    const int point = 2;
    Run run(bench.blocks, report);
    run.restore(bench.codes, point, search);
    if (!run.wait_lock(300, "the power-up preset"))
        return;
    run.cycles(100);
    run.sim.ref_shift = 8e-9;
    run.sim.ref_shift_from = run.edge_time(run.edge() + 2) - 1e-9;
    if (!run.wait([](const Sample& s) { return s.lol; }, 100, "lol after the reference's step"))
        return;
    run.expect(!run.last().lock, "lol rose with lock high");
    if (search) {
        run.cycles(2);
        run.expect(run.searches == 1 && !run.last().out_en, "loss of lock did not start a gated search");
        if (!run.wait_lock(1000, "the search after loss of lock"))
            return;
        run.cycles(20);
        int code = run.last().band;
        run.expect(run.last().lol, "lol not sticky through the search");
        run.expect(acceptable(bench.blocks, point, code), "the search after loss kept an unusable band");
        run.write_next(0, 0);
        run.wait_lock(200, "the change to point 0");
        run.write_next(0, point);
        if (run.wait_lock(200, "the return to the point"))
            run.check_locked(point, code, "on the searched code");
        run.expect(run.searches == 1, "the code found after loss of lock was not stored");
    } else {
        run.cycles(300);
        run.expect(run.last().lol, "lol not sticky");
        run.expect(run.searches == 0, "a search started with search on loss of lock off");
        run.write_next(0, point);
        run.expect(!run.last().lol, "lol not cleared by the write");
        if (run.wait_lock(200, "the write after loss of lock"))
            run.check_locked(point, bench.codes[point], "after the write");
    }
}

// A ring with the same frequency on every band, the given share off the point's: each search
// trial counts within a count of 32 with the detector held in reset, and no lock may come of it
// (DR30). Off the point, a flat ring can't be pulled in, so the preset after the search does not
// lock either. On the point it may.
void search_flat_ring(Bench& bench, int point, double offset, Report& report)
{
    double frequency = 2 * (point + 4) / bench.blocks.ref_period * (1 + offset);
    Run run(bench.blocks, report, [&](Blocks& blocks) { flat_ring(blocks, frequency); });
    run.restore(std::vector<int>(points, -1).data(), point);
    if (!run.wait([](const Sample& s) { return s.searching(); }, 200, "the power-up search"))
        return;
    if (!run.wait([](const Sample& s) { return s.cp_en || s.lol; }, 600, "the end of the search"))
        return;
    run.expect(run.lock_rises.empty(), "lock rose during the search");
    run.cycles(1500);
    if (offset != 0)
        run.expect(run.lock_rises.empty(), "lock rose on a flat ring off the point");
    const Sample& s = run.last();
    run.note("trials " + band_list(run.trials.at(0)) + ", " + std::to_string(run.closures) + " closures, then "
             + (s.lol && !s.cp_en ? "a failed calibration" : "the loop still closed"));
}

// A stored preset with the pump scaled down so far that it would settle just after the preset's
// time-out: it must time out with lock low and start a search (DR30), and if the search's preset
// fails too, the open loop must never show lock. A little more pump current locks in the last
// cycles before the time-out. The ring runs 2 % fast against the stored code, so that the pump has
// a frequency error to pull out; the boundary moves with the blocks, so it is found on them by
// bisection of the pump's scale, to 0.2 % of it.
void late_settling(Bench& bench, Report& report)
{
    const int point = 3;
    const double ring_error = 1.02;
    // cycle of the preset's lock after its release with the pump at this scale, -1 if it did not
    // lock without a search
    auto lock_cycle = [&](double scale) -> long {
        Report dry;
        Run first(bench.blocks, dry, [&](Blocks& blocks) { scale_ring(blocks, ring_error); scale_pump(blocks, scale); });
        first.restore(bench.codes, point);
        if (!first.wait([](const Sample& s) { return s.lock; }, 400, "lock") || first.searches != 0)
            return -1;
        return first.edge() - first.closed_edge;
    };
    double in_time = 1.0, late = 0.02;
    long cycle = lock_cycle(in_time);
    if (cycle < 0 || lock_cycle(late) >= 0) {
        report.misses.push_back("the preset locks at neither or both of the pump at x1 and x0.02");
        return;
    }
    while (in_time - late > 0.002 * in_time) {
        double middle = 0.5 * (in_time + late);
        long found = lock_cycle(middle);
        if (found >= 0) {
            in_time = middle;
            cycle = found;
        } else {
            late = middle;
        }
    }
    {
        if (cycle < 120)
            report.misses.push_back("the preset with the pump at x" + std::to_string(in_time) + " locked on cycle "
                                    + std::to_string(cycle) + " after the release, not late in the time-out");
        report.notes.push_back("pump x" + std::to_string(in_time).substr(0, 6) + " locks on cycle " + std::to_string(cycle)
                               + " after the release, x" + std::to_string(late).substr(0, 6) + " runs out of time");
    }
    // Just under the boundary the stored preset runs out of time with lock low, and a search
    // follows. The search's code is nearer the point, so its preset may lock in time; if it does
    // not, the calibration has failed and the loop stays open and still.
    Run run(bench.blocks, report, [&](Blocks& blocks) { scale_ring(blocks, ring_error); scale_pump(blocks, late); });
    run.restore(bench.codes, point);
    if (!run.wait([&](const Sample&) { return run.searches > 0; }, 400, "a search after the stored preset"))
        return;
    run.expect(run.lock_rises.empty(), "lock rose in the stored preset that settles late");
    if (!run.wait([](const Sample& s) { return s.lol || s.lock; }, 1000, "the search's preset locking or failing"))
        return;
    if (run.last().lock) {
        run.note("the search's preset locked on cycle " + std::to_string(run.edge() - run.closed_edge) + " after its release");
        run.expect(run.closures == 2, "expected the stored and the search's preset, saw " + std::to_string(run.closures)
                                          + " closed loops");
        return;
    }
    run.note("the search's preset ran out of time too");
    run.check_failed("after the late preset");
    run.expect(run.searches == 1, "expected one search after the stored code failed, saw " + std::to_string(run.searches));
    run.expect(run.lock_rises.empty(), "lock rose in a preset that settles late");
    run.check_still(1500, "after the failed calibration");
}

// The reference stopped while locked (DR32): the watchdog on fb drops lock and raises lol, the
// output runs on, and once the reference is back lol holds until the next write
void reference_stops(Bench& bench, int point, Report& report)
{
    Run run(bench.blocks, report);
    Simulation& sim = run.sim;
    run.restore(bench.codes, point);
    if (!run.wait_lock(300, "the power-up preset"))
        return;
    run.cycles(50);

    // no ref edge for 3 us from just before the next one
    double from = run.edge_time(run.edge() + 1) - 1e-9;
    double to = from + 3e-6;
    sim.ref_stop_from = from;
    sim.ref_stop_to = to;
    sim.pulse_from = from;
    sim.pulse_to = to;
    sim.pulse_min = 1e9;
    size_t fb_before = sim.fb_edges.size();
    if (!run.wait([](const Sample& s) { return s.lol && !s.lock; }, 50, "lol with the reference stopped"))
        return;
    size_t flagged = sim.fb_edges.size() - fb_before;
    run.expect(flagged <= ref_lost_edges + 5,
               std::to_string(flagged) + " fb rises before the stopped reference was flagged");

    bool open = true;
    while (run.edge_time(run.edge() + 1) < to) {
        run.step();
        open = open && run.last().out_en && sim.gate_open();
    }
    size_t running = sim.fb_edges.size() - fb_before;
    run.expect(open, "the output gate closed with the reference stopped");
    run.expect(sim.pulse_min >= shortest_pulse, "a pulse of " + std::to_string(sim.pulse_min * 1e12).substr(0, 6)
                                                    + " ps at the tile with the reference stopped");
    double last_period = running > 1 ? sim.fb_edges.back() - sim.fb_edges[sim.fb_edges.size() - 2] : 0;
    run.note("flagged after " + std::to_string(flagged) + " fb rises, " + std::to_string(running)
             + " in the stop, the last period " + std::to_string(last_period * 1e9).substr(0, 5) + " ns");

    // back: lol sticky to the next write, which relocks
    run.cycles(200);
    run.expect(run.last().lol && !run.last().lock, "lol not held after the reference came back");
    run.expect(run.searches == 0, "a search started with search on loss of lock off");
    run.write_next(0, point);
    if (run.wait_lock(300, "the write after the reference came back"))
        run.check_locked(point, bench.codes[point], "after the write");
}

// Reset while the gate is open: out_en falls through the gate's flops on a running ring, and the
// time-out shuts it once reset's band 0 has stopped the ring. No pulse at the tile is short.
void reset_gate_open(Bench& bench, int point, Report& report)
{
    Run run(bench.blocks, report);
    Simulation& sim = run.sim;
    run.restore(bench.codes, point);
    if (!run.wait_lock(300, "the power-up preset"))
        return;
    run.cycles(20);
    run.expect(sim.gate_open(), "gate shut while locked");
    sim.pulse_from = sim.analog.time;
    sim.pulse_to = 1e9;
    sim.pulse_min = 1e9;
    run.pulse_reset(3);
    run.cycles(3);
    run.expect(!sim.gate_open(), "the gate still open at the reset's release");
    run.cycles(20);
    run.expect(!sim.gate_open(), "the gate open after the reset");
    run.expect(sim.pulse_min >= shortest_pulse, "a pulse of " + std::to_string(sim.pulse_min * 1e12).substr(0, 6)
                                                    + " ps at the tile as reset shut the gate");
    run.note("shortest pulse from the reset on " + std::to_string(sim.pulse_min * 1e12).substr(0, 6) + " ps");
}

// A code written to a point during that point's own search stays in the table, whether the
// search finds a code or fails
void code_during_search(Bench& bench, bool fails, Report& report)
{
    const int point = fails ? 4 : 2;
    int codes[points];
    std::copy(bench.codes, bench.codes + points, codes);
    codes[point] = -1;
    Run run(bench.blocks, report, fails ? [](Blocks& blocks) { scale_ring(blocks, 0.2); } : std::function<void(Blocks&)>());
    run.restore(codes, point);
    if (!run.wait([&](const Sample&) { return run.searches == 1 && run.trials[0].size() == 2; }, 300,
                  "the second trial"))
        return;
    const int written = fails ? 20 : bench.codes[point] - 1;
    run.write_next(1 + point, 0x80 | written);
    if (fails) {
        if (!run.wait([](const Sample& s) { return s.lol; }, 600, "lol after the failed search"))
            return;
        run.check_failed("after the failed search");
    } else {
        if (!run.wait_lock(1000, "the search"))
            return;
        run.expect(run.last().band == bench.codes[point], "the search's preset did not use the code it found");
        run.write_next(0, 0);
        if (!run.wait_lock(300, "the change to point 0"))
            return;
    }

    // back to the point: its preset loads the written code, no search
    run.write_next(0, point);
    run.cycles(8);
    run.expect(run.searches == 1 && !run.last().searching(), "the point searched again");
    run.expect(run.last().band == written, "band " + std::to_string(run.last().band) + " preset, the writer's code was "
                                               + std::to_string(written));
}

// every write at the writer's minimums, all at one phase against ref (design review, DR13)
void minimum_writes(Bench& bench, int phase, Report& report)
{
    Run run(bench.blocks, report, nullptr, 1000 + phase);
    double offset = phase * run.period() / 20 - 0.05e-9;
    const int* codes = bench.codes;

    // the calibration and the first point during the power-up wait
    run.train(run.edge_time(8) + offset, {{1, 0x80 | codes[0]}, {2, 0x80 | codes[1]}, {3, 0x80 | codes[2]},
                                          {4, 0x80 | codes[3]}, {5, 0x80 | codes[4]}, {6, 0x02}, {0, 2}});
    if (!run.wait_lock(300, "the power-up preset"))
        return;
    run.check_locked(2, codes[2], "after the power-up writes");

    // three points back to back
    run.train(run.edge_time(run.edge() + 5) + offset, {{0, 4}, {0, 1}, {0, 3}});
    if (!run.wait_lock(300, "the points back to back"))
        return;
    run.check_locked(3, codes[3], "after the points back to back");

    // ignored writes just ahead of a point
    run.train(run.edge_time(run.edge() + 5) + offset, {{0, 7}, {0, 5}, {7, 0x01}, {0, 1}});
    if (!run.wait_lock(300, "the ignored writes and point 1"))
        return;
    run.check_locked(1, codes[1], "after the ignored writes");

    // every stored code in turn
    for (int point : {0, 2, 4, 3}) {
        run.train(run.edge_time(run.edge() + 5) + offset, {{0, point}});
        if (!run.wait_lock(300, "point " + std::to_string(point)))
            return;
        run.check_locked(point, codes[point], "at point " + std::to_string(point));
    }
    run.expect(run.searches == 0, "a search ran");
    run.note(std::to_string(run.draws) + " changes of wr_en inside the synchroniser's window, taken or missed by draw");
}

}  // namespace

int main(int argc, char** argv)
{
    std::string path, only;
    for (int i = 1; i < argc; ++i) {
        if (!std::strcmp(argv[i], "--blocks") && i + 1 < argc)
            path = argv[++i];
        else if (!std::strcmp(argv[i], "--only") && i + 1 < argc)
            only = argv[++i];
        else {
            std::fprintf(stderr, "usage: rtl_bench --blocks FILE [--only NAME]\n");
            return 2;
        }
    }
    if (path.empty()) {
        std::fprintf(stderr, "usage: rtl_bench --blocks FILE [--only NAME]\n");
        return 2;
    }

    Blocks blocks;
    try {
        blocks = Blocks::read(path);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "rtl_bench: %s\n", error.what());
        return 1;
    }

    Bench bench{blocks, {}, {}};
    for (int point = 0; point < points; ++point)
        bench.codes[point] = expected_code(blocks, point);

    // searches first: the pairs and writes restore the codes they found
    for (int point = 0; point < points; ++point)
        bench.add("search_point" + std::to_string(point), [&, point](Report& r) { search_point(bench, point, r); });
    for (int from = 0; from < points; ++from)
        for (int to = 0; to < points; ++to)
            if (from != to)
                bench.add("preset_" + std::to_string(from) + "_to_" + std::to_string(to),
                          [&, from, to](Report& r) { preset_pair(bench, from, to, r); });
    auto slow = [](Blocks& b) { scale_ring(b, 0.2); };
    bench.add("calibration_too_slow", [&](Report& r) { calibration_fails(bench, 4, slow, {16, 24, 28, 30, 31}, r); });
    auto fast = [](Blocks& b) { flat_ring(b, 1.6e9); };
    bench.add("calibration_too_fast", [&](Report& r) { calibration_fails(bench, 0, fast, {16, 8, 4, 2, 1, 0}, r); });
    bench.add("preset_never_locks", [&](Report& r) { preset_never_locks(bench, r); });
    bench.add("fb_stopped", [&](Report& r) { fb_stopped(bench, r); });
    bench.add("fb_dead_low_bands", [&](Report& r) { fb_dead_low_bands(bench, r); });
    bench.add("fb_at_2.4_ref", [&](Report& r) { fb_fast(bench, r); });
    bench.add("bad_writes", [&](Report& r) { bad_writes(bench, r); });
    bench.add("forget_codes", [&](Report& r) { forget_codes(bench, r); });
    bench.add("write_during_search_stored", [&](Report& r) { write_during_search(bench, true, r); });
    bench.add("write_during_search_unstored", [&](Report& r) { write_during_search(bench, false, r); });
    for (long step : {6L, 10L, 12L, 20L, 27L, 40L})
        bench.add("write_during_preset_cycle" + std::to_string(step),
                  [&, step](Report& r) { write_during_preset(bench, step, false, r); });
    for (auto [name, step] : std::vector<std::pair<std::string, long>>{
             {"write_7_before_lock", -7L}, {"write_on_lock", 0L}, {"write_after_lock", 1L}})
        bench.add(name, [&, step = step](Report& r) { write_during_preset(bench, step, true, r); });
    bench.add("reset_during_power_up", [&](Report& r) { reset_during_power_up(bench, r); });
    bench.add("reset_during_search", [&](Report& r) { reset_during_search(bench, r); });
    bench.add("reset_during_preset", [&](Report& r) { reset_during_preset(bench, r); });
    bench.add("reset_while_locked", [&](Report& r) { reset_while_locked(bench, r); });
    bench.add("reset_after_failure", [&](Report& r) { reset_after_failure(bench, r); });
    bench.add("loss_of_lock", [&](Report& r) { loss_of_lock(bench, false, r); });
    bench.add("loss_of_lock_search", [&](Report& r) { loss_of_lock(bench, true, r); });
    for (int point = 0; point < points; ++point)
        bench.add("reference_stops_point" + std::to_string(point),
                  [&, point](Report& r) { reference_stops(bench, point, r); });
    for (int point = 0; point < points; ++point)
        bench.add("reset_gate_open_point" + std::to_string(point),
                  [&, point](Report& r) { reset_gate_open(bench, point, r); });
    for (int point : {1, 3})
        for (double offset : {0.0, 0.004, -0.004}) {
            char name[48];
            std::snprintf(name, sizeof name, "flat_ring_point%d_%+.1f%%", point, offset * 100);
            bench.add(name, [&, point, offset](Report& r) { search_flat_ring(bench, point, offset, r); });
        }
    bench.add("late_settling_fails", [&](Report& r) { late_settling(bench, r); });
    bench.add("code_during_search", [&](Report& r) { code_during_search(bench, false, r); });
    bench.add("code_during_failed_search", [&](Report& r) { code_during_search(bench, true, r); });
    for (int phase = 0; phase < 20; ++phase) {
        char name[32];
        std::snprintf(name, sizeof name, "minimum_writes_phase%02d", phase);
        bench.add(name, [&, phase](Report& r) { minimum_writes(bench, phase, r); });
    }

    // run them, each to its end or its first exception
    auto started = std::chrono::steady_clock::now();
    long failures = 0, finished = 0;
    std::vector<std::string> missed;
    for (auto& [name, body] : bench.list) {
        if (!only.empty() && name != only)
            continue;
        Report report;
        bool ended = true;
        try {
            body(report);
        } catch (const std::exception& error) {
            report.misses.push_back(std::string("stopped: ") + error.what());
            ended = false;
        }
        finished += ended && !report.cut_short;
        failures += static_cast<long>(report.misses.size());
        if (report.misses.empty()) {
            std::printf("# %-36s pass (%.1f us simulated)\n", name.c_str(), report.simulated * 1e6);
        } else {
            missed.push_back(name);
            std::printf("# %-36s MISS, %zu failed checks\n", name.c_str(), report.misses.size());
            for (size_t i = 0; i < report.misses.size() && i < 8; ++i)
                std::printf("#     %s\n", report.misses[i].c_str());
        }
        for (const std::string& text : report.notes)
            std::printf("#     %s\n", text.c_str());
        std::fflush(stdout);
    }
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::printf("# codes used for the presets:");
    for (int point = 0; point < points; ++point)
        std::printf(" %d", bench.codes[point]);
    std::printf("\n# %.1f s of simulation\n", seconds);
    for (const std::string& name : missed)
        std::printf("# miss: %s\n", name.c_str());
    std::printf("failures = %ld\nscenarios = %ld\n", failures, finished);
    return 0;
}
