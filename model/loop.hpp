// Event-driven loop: pump, filter, regulator and ring between edges, the detector, divider and
// output gate at their edges, and the Verilated pomrel_ctrl clocked by the reference
#pragma once

#include "blocks.hpp"

#include <deque>
#include <functional>
#include <memory>
#include <vector>

class Vpomrel_ctrl;
class VerilatedContext;

namespace pomrel {

// The logic's lines into the analog part
struct Lines {
    int band = 0;
    int ratio = 8;
    bool pre = true;
    bool gear = false;
    bool cp_en = false;
    bool pfd_rst = true;
    bool div_rst = true;
    bool out_en = false;
};

// What-if changes for sizing only; the bench's figures use none of them
struct Overrides {
    double current_ratio = 0;   // geared pump current over normal; 0 keeps the measured
    double r_ratio = 0;         // geared filter R over normal; 0 keeps the measured
};

class Analog {
public:
    Analog(const Blocks& blocks, int temperature, Overrides gear = {});

    // state
    double time = 0;
    double vctrl = 0, vc1 = 0;
    double vring = 0, slope = 0;
    bool slewing = false;
    double phase = 0;            // ring cycles; clk rises at whole numbers
    Lines lines;
    bool up = false, down = false;
    double ring_scale = 1;       // the ring this much faster than its measured curve

    void settle(double control);     // filter at control, regulator at rest, on the present band
    void advance(double until);
    // time at which the phase reaches target, if before limit; otherwise advances to limit
    bool reach(double target, double limit, double& at);

    double frequency(double supply) const;
    double duty(double supply) const;
    double pump_current() const;
    const Blocks& blocks() const { return blocks_; }
    const Overrides& overrides() const { return gear_; }
    int temperature() const { return temperature_; }

private:
    struct Path;

    const Blocks& blocks_;
    const RingCurve& ring_;
    int temperature_;
    double precharge_;
    Overrides gear_;

    Path path() const;
    void step(double length);
    double phase_gain(const Path& path, double length) const;
    Filter filter() const;
};

struct Write {
    double time;
    int address;
    int data;
};

struct Control {
    double time;
    Lines lines;
};

// One run: the analog loop, its reference, and either the logic or a timed schedule of lines
class Simulation {
public:
    Simulation(const Blocks& blocks, int temperature, bool logic, Overrides gear = {});
    ~Simulation();

    Analog analog;
    double ref_start = 0;            // first reference edge at the detector
    double ref_shift = 0;            // added to every reference edge from ref_shift_from on
    double ref_shift_from = 1e9;
    double ref_stop_from = 1e9;      // no reference edge in [ref_stop_from, ref_stop_to)
    double ref_stop_to = 1e9;

    std::vector<double> ref_edges;   // at the detector
    std::vector<double> fb_edges;
    std::vector<double> fb_vctrl, fb_vc1, fb_vring;   // the analog state at each fb edge
    long events = 0;

    // logic, in reset from the start until the first release
    void assert_reset(double at);
    void release_reset(double at);
    void write(double at, int address, int data, int high_cycles = 4);
    std::deque<Control> schedule;                    // lines by time, when there is no logic
    bool lock() const;
    int logic_band() const;

    // a ring phase step (cycles) at the first arming of the divider after a given time, to put
    // the first fb edge where another run had it; or, with arm_fraction in [0, 1), the ring's
    // phase within its cycle set there, which sets the first fb edge's phase error
    double arm_shift = 0;
    double arm_fraction = -1;
    double arm_shift_after = 1e30;
    double armed_fraction = 0;        // the ring's phase within its cycle at the last arming

    // output gate: shortest high and low time at the tile over [pulse_from, pulse_to)
    double pulse_from = 0, pulse_to = 1e9;
    double pulse_min = 1e9;
    double out_en_rise = -1;          // first rise of out_en after pulse_from
    double first_pulse = -1;          // first ring rise the gate passes once out_en has risen again
    bool gate_open() const { return cycle_enabled_; }

    void run(double until);

private:
    bool has_logic_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpomrel_ctrl> top_;
    std::deque<Write> writes_;
    std::deque<Control> pending_;     // logic outputs on their way to the analog part
    double reset_assert_ = -1;
    double reset_release_ = -1;
    bool in_reset_ = false;

    long ref_index_ = 0;
    bool ref_high_ = false;
    bool fb_ = false;
    bool late_ = false;
    bool up_sample_ = false, down_sample_ = false;
    std::deque<double> up_samples_, down_samples_;
    double reset_at_ = -1;
    double cycle_ref_ = 0, cycle_fb_ = 0;    // this cycle's edges at the detector
    std::size_t tail_next_ = 0;          // the gear end's next cycle of extra pump charge
    bool tail_on_ = false;

    bool armed_ = false;
    double arm_at_ = -1;
    double fb_rise_phase_ = 0, fb_fall_phase_ = 0;
    bool fb_rise_next_ = true;
    std::deque<std::pair<double, bool>> fb_pending_;   // fb edges behind their ring edge

    bool gate_tracking_ = false;
    bool flop1_ = false, flop2_ = false;
    bool cycle_enabled_ = false;
    double last_edge_ = -1;
    double next_edge_phase_ = 0;
    double quiet_since_ = 0;          // the gate's last ring edge, or the start of its tracking
    double gate_clear_at_ = -1;

    double ref_time(long k) const;
    void apply(const Lines& lines);
    void clock_logic(bool level);
    void logic_fb(bool level);
    void read_logic(double at);
    void ring_edge(double at);
    void gate_time_out(double at);
    void pulse_excess(double error);
};

}  // namespace pomrel
