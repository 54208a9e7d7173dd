#include "loop.hpp"

#include "Vpomrel_ctrl.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <complex>

namespace pomrel {

namespace {

using Complex = std::complex<double>;

// 5-point Gauss-Legendre on [0, 1]
const double gauss_node[5] = {0.046910077030668, 0.230765344947158, 0.5, 0.769234655052842, 0.953089922969332};
const double gauss_weight[5] = {0.118463442528095, 0.239314335249683, 0.284444444444444, 0.239314335249683,
                                0.118463442528095};

const double longest_step = 0.5e-9;    // between checks of the regulator's slew
const double slew_step = 20e-12;
const double pulse_step = 0.2e-9;      // pump current taken again while a pulse lasts

}  // namespace

// ---------------------------------------------------------------- one stretch with fixed inputs

// vctrl(t) = a + b t + c exp(-lambda t), vc1 likewise, and the regulator's second-order response
// to the band's target a0 + a1 t + a2 exp(-lambda t), all from the state at the start.
struct Analog::Path {
    double a, b, c, lambda;
    double a1_, b1_, c1_;           // vc1
    double u0, u1, u2;              // regulator target
    double omega, zeta;
    Complex root1, root2, weight1, weight2;
    double gain;                    // particular response to the exponential

    double control(double t) const { return a + b * t + c * std::exp(-lambda * t); }
    double held(double t) const { return a1_ + b1_ * t + c1_ * std::exp(-lambda * t); }
    double target(double t) const { return u0 + u1 * t + u2 * std::exp(-lambda * t); }
    double supply(double t) const
    {
        Complex free = weight1 * std::exp(root1 * t) + weight2 * std::exp(root2 * t);
        return u0 + u1 * (t - 2 * zeta / omega) + u2 * gain * std::exp(-lambda * t) + free.real();
    }
    double rate(double t) const
    {
        Complex free = weight1 * root1 * std::exp(root1 * t) + weight2 * root2 * std::exp(root2 * t);
        return u1 - lambda * u2 * gain * std::exp(-lambda * t) + free.real();
    }
};

Analog::Analog(const Blocks& blocks, int temperature, Overrides gear)
    : blocks_(blocks), ring_(blocks.ring.at(temperature)), temperature_(temperature),
      precharge_(blocks.precharge_at(temperature)), gear_(gear)
{
}

double Analog::frequency(double supply) const
{
    return supply < ring_.freq.x.front() ? 0.0 : ring_scale * ring_.freq(supply);
}

double Analog::duty(double supply) const
{
    return ring_.duty(supply);
}

Filter Analog::filter() const
{
    Filter found = blocks_.filter[lines.gear];
    if (lines.gear && gear_.r_ratio > 0)
        found.r = blocks_.filter[0].r * gear_.r_ratio;
    return found;
}

double Analog::pump_current() const
{
    if (!lines.cp_en || (!up && !down))
        return 0;
    int gear = lines.gear;
    double scale = 1;
    if (lines.gear && gear_.current_ratio > 0) {
        gear = 0;
        scale = gear_.current_ratio;
    }
    double current = 0;
    if (up)
        current += scale * blocks_.pump_up[lines.ratio][gear](vctrl);
    if (down)
        current -= scale * blocks_.pump_down[lines.ratio][gear](vctrl);
    return current;
}

Analog::Path Analog::path() const
{
    Path p{};
    if (lines.pre) {
        // the driver pulls both nodes to its level
        p.lambda = 1 / blocks_.precharge_time;
        p.a = precharge_;
        p.b = 0;
        p.c = vctrl - precharge_;
        p.a1_ = precharge_;
        p.b1_ = 0;
        p.c1_ = vc1 - precharge_;
    } else {
        // charge on C1 + C2 grows with the pump; the voltage across R relaxes to I R C1 / (C1 + C2)
        Filter f = filter();
        double current = pump_current();
        double total = f.c1 + f.c2;
        double charge = f.c2 * vctrl + f.c1 * vc1;
        double across = vctrl - vc1;
        double final = current * f.r * f.c1 / total;
        p.lambda = total / (f.r * f.c1 * f.c2);
        p.a = (charge + f.c1 * final) / total;
        p.b = current / total;
        p.c = f.c1 / total * (across - final);
        p.a1_ = (charge - f.c2 * final) / total;
        p.b1_ = current / total;
        p.c1_ = -f.c2 / total * (across - final);
    }

    // regulator target on this band
    const RegulatorBand& band = blocks_.regulator[lines.band];
    p.u0 = band.vring + (p.a - blocks_.regulator_vctrl) * band.gain;
    p.u1 = p.b * band.gain;
    p.u2 = p.c * band.gain;
    p.omega = band.omega;
    p.zeta = std::abs(band.zeta - 1) < 1e-4 ? band.zeta + 1e-4 : band.zeta;

    // roots of s^2 + 2 zeta omega s + omega^2
    Complex spread = std::sqrt(Complex(p.zeta * p.zeta - 1, 0));
    p.root1 = p.omega * (-p.zeta + spread);
    p.root2 = p.omega * (-p.zeta - spread);
    double lambda = p.lambda;
    double denominator = lambda * lambda - 2 * p.zeta * p.omega * lambda + p.omega * p.omega;
    if (std::abs(denominator) < 1e-6 * p.omega * p.omega)
        denominator = 1e-6 * p.omega * p.omega;
    p.gain = p.omega * p.omega / denominator;

    // free response from the present supply and its slope
    double start = p.u0 - 2 * p.zeta / p.omega * p.u1 + p.u2 * p.gain;
    double start_rate = p.u1 - lambda * p.u2 * p.gain;
    Complex e0 = vring - start, e1 = slope - start_rate;
    p.weight1 = (e1 - p.root2 * e0) / (p.root1 - p.root2);
    p.weight2 = e0 - p.weight1;
    return p;
}

double Analog::phase_gain(const Path& p, double length) const
{
    double sum = 0;
    for (int i = 0; i < 5; ++i)
        sum += gauss_weight[i] * frequency(p.supply(gauss_node[i] * length));
    return sum * length;
}

void Analog::settle(double control)
{
    vctrl = vc1 = control;
    vring = blocks_.vring_at(lines.band, control);
    slope = 0;
    slewing = false;
}

// One stretch with the regulator either linear or slewing down
void Analog::step(double length)
{
    Path p = path();
    if (!slewing) {
        phase += phase_gain(p, length);
        vring = p.supply(length);
        slope = p.rate(length);
        double fall = blocks_.slew(vring);
        if (slope < -fall) {
            slewing = true;
            slope = -fall;
        }
    } else {
        // The pass device is off: only the load pulls vring down, at the measured rate. The
        // amplifier takes over once the second-order decay from this slope would reach the target.
        double done = 0;
        while (done < length) {
            double h = std::min(slew_step, length - done);
            auto fall = [&](double v) { return -blocks_.slew(v); };
            double k1 = fall(vring), k2 = fall(vring + 0.5 * h * k1), k3 = fall(vring + 0.5 * h * k2),
                   k4 = fall(vring + h * k3);
            double next = vring + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4);
            phase += h / 6 * (frequency(vring) + 4 * frequency(vring + 0.5 * h * k2) + frequency(next));
            vring = next;
            done += h;
            slope = fall(vring);
            double rate = blocks_.slew(vring);
            if (vring - p.target(done) <= 2 * p.zeta * rate / p.omega) {
                slewing = false;
                // the filter part below is still exact over the whole stretch; the regulator
                // restarts from here, so the rest of the stretch is taken as a new one
                double rest = length - done;
                vctrl = p.control(done);
                vc1 = p.held(done);
                time += done;
                if (rest > 0)
                    step(rest);
                return;
            }
        }
    }
    vctrl = p.control(length);
    vc1 = p.held(length);
    time += length;
}

void Analog::advance(double until)
{
    while (time < until) {
        double limit = std::min(longest_step, 0.5 / blocks_.regulator[lines.band].omega);
        if (pump_current() != 0)
            limit = std::min(limit, pulse_step);
        step(std::min(limit, until - time));
    }
}

bool Analog::reach(double target, double limit, double& at)
{
    while (time < limit) {
        if (phase >= target) {
            at = time;
            return true;
        }
        double longest = std::min(longest_step, 0.5 / blocks_.regulator[lines.band].omega);
        if (pump_current() != 0)
            longest = std::min(longest, pulse_step);
        double length = std::min(longest, limit - time);
        if (slewing) {
            // small fixed steps, then a straight line through the last one
            double before = phase, start = time;
            step(std::min(length, slew_step));
            if (phase >= target) {
                double share = (target - before) / (phase - before);
                at = start + share * (time - start);
                return true;
            }
            continue;
        }
        Path p = path();
        double gain = phase_gain(p, length);
        if (phase + gain < target) {
            step(length);
            continue;
        }

        // Newton on the phase, from a linear first guess
        double need = target - phase;
        double guess = length * need / gain;
        for (int i = 0; i < 20; ++i) {
            double error = phase_gain(p, guess) - need;
            double rate = frequency(p.supply(guess));
            if (rate <= 0)
                break;
            double next = std::clamp(guess - error / rate, 0.0, length);
            if (std::abs(next - guess) < 1e-16) {
                guess = next;
                break;
            }
            guess = next;
        }
        step(guess);
        at = time;
        phase = std::max(phase, target);
        return true;
    }
    return false;
}

// ---------------------------------------------------------------- the run

Simulation::Simulation(const Blocks& blocks, int temperature, bool logic, Overrides gear)
    : analog(blocks, temperature, gear), has_logic_(logic)
{
    if (logic) {
        context_ = std::make_unique<VerilatedContext>();
        top_ = std::make_unique<Vpomrel_ctrl>(context_.get());
        top_->clk_ref_i = 0;
        top_->rst_ni = 0;
        top_->fb_i = 0;
        top_->late_i = 0;
        top_->wr_en_i = 0;
        top_->wr_addr_i = 0;
        top_->wr_data_i = 0;
        top_->eval();
        in_reset_ = true;
    }
}

Simulation::~Simulation()
{
    if (top_)
        top_->final();
}

double Simulation::ref_time(long k) const
{
    double at = ref_start + k * analog.blocks().ref_period;
    return at >= ref_shift_from ? at + ref_shift : at;
}

void Simulation::assert_reset(double at)
{
    reset_assert_ = at;
}

void Simulation::release_reset(double at)
{
    reset_release_ = at;
}

void Simulation::write(double at, int address, int data, int high_cycles)
{
    double hold = high_cycles * analog.blocks().ref_period;
    writes_.push_back({at, address, data | 0x100});
    writes_.push_back({at + hold, address, data});
}

bool Simulation::lock() const
{
    return top_ && top_->lock_o;
}

int Simulation::logic_band() const
{
    return top_ ? top_->band_o : analog.lines.band;
}

void Simulation::clock_logic(bool level)
{
    top_->fb_i = fb_;
    top_->late_i = late_;
    top_->clk_ref_i = level;
    top_->eval();
}

void Simulation::logic_fb(bool level)
{
    fb_ = level;
    if (top_) {
        top_->fb_i = level;
        top_->eval();
    }
}

// The analog part sees the band through the thermometer and binary lines, as the DAC does.
void Simulation::read_logic(double at)
{
    Lines next;
    int segment = 0;
    for (int i = 0; i < 7; ++i)
        segment += (top_->seg_o >> i) & 1;
    next.band = segment * 4 + (top_->bin_o & 3);
    next.ratio = 2 * top_->m_o;
    next.pre = top_->pre_o;
    next.gear = top_->gear_o;
    next.cp_en = top_->cp_en_o;
    next.pfd_rst = top_->pfd_rst_o;
    next.div_rst = top_->div_rst_o;
    next.out_en = top_->out_en_o;
    const Lines& last = pending_.empty() ? analog.lines : pending_.back().lines;
    bool same = next.band == last.band && next.ratio == last.ratio && next.pre == last.pre && next.gear == last.gear
                && next.cp_en == last.cp_en && next.pfd_rst == last.pfd_rst && next.div_rst == last.div_rst
                && next.out_en == last.out_en;
    if (!same)
        pending_.push_back({at + analog.blocks().logic_delay, next});
}

void Simulation::apply(const Lines& lines)
{
    const Blocks& blocks = analog.blocks();
    Lines before = analog.lines;
    if (lines.ratio < 8 || lines.ratio > 16 || lines.ratio % 2)
        throw Error("the logic set a divider ratio of " + std::to_string(lines.ratio));
    analog.lines = lines;

    // the gear switches' charge on the filter
    if (lines.gear != before.gear && !lines.pre) {
        GearKick kick = blocks.gear_kick(lines.ratio, lines.gear);
        analog.vctrl += kick.vctrl_charge / blocks.filter[0].c2;
        analog.vc1 += kick.vc1_charge / blocks.filter[0].c1;
    }
    // a gear end in the closed loop: the pump's extra charge, its own cycle's at once
    if (before.gear && !lines.gear && lines.cp_en && !lines.pfd_rst && !lines.pre) {
        GearPulse found = blocks.pulse_at(lines.ratio);
        if (!found.end_tail.empty()) {
            analog.vctrl += found.end_tail.front() / blocks.filter[0].c2;
            tail_on_ = true;
            tail_next_ = 1;
        }
    }

    // detector held in reset
    if (lines.pfd_rst) {
        analog.up = analog.down = false;
        reset_at_ = -1;
        tail_on_ = false;
    }

    // divider held with fb high, as just after an fb rise, then armed a little after the release
    if (lines.div_rst && !before.div_rst) {
        armed_ = false;
        arm_at_ = -1;
        fb_pending_.clear();
        if (!fb_)
            logic_fb(true);
    }
    if (!lines.div_rst && before.div_rst)
        arm_at_ = analog.time + blocks.divider.at(lines.ratio).arm_delay;

    if (lines.out_en && !before.out_en && out_en_rise < 0 && analog.time >= pulse_from)
        out_en_rise = analog.time;
    if (lines.out_en && !gate_tracking_) {
        gate_tracking_ = true;
        next_edge_phase_ = std::floor(analog.phase) + 1;
        last_edge_ = -1;
        quiet_since_ = analog.time;
    }
}

// What the detector and pump leave in a cycle beyond the static currents over the pulses: out of
// gear from the run held at fixed phase errors, at this cycle's error (fb behind ref); in gear,
// and after a gear end the extra charge of each cycle, from the gear-end run. It lands on C2 as
// the pulses end, well inside R C2 (16 ns).
void Simulation::pulse_excess(double error)
{
    const Blocks& blocks = analog.blocks();
    if (!analog.lines.cp_en)
        return;
    GearPulse found = blocks.pulse_at(analog.lines.ratio);
    double charge = analog.lines.gear ? found.gear_excess
                                      : blocks.pulse_charge(analog.lines.ratio, error, analog.vctrl);
    if (tail_on_ && tail_next_ < found.end_tail.size())
        charge += found.end_tail[tail_next_++];
    else
        tail_on_ = false;
    analog.vctrl += charge / blocks.filter[analog.lines.gear].c2;
}

void Simulation::ring_edge(double at)
{
    // the gate's flops on the ring clock, the latch passing flop 2 while the clock is low
    if (last_edge_ >= 0 && at > pulse_from && at < pulse_to && cycle_enabled_) {
        double period = at - last_edge_;
        double duty = analog.duty(analog.vring);
        pulse_min = std::min(pulse_min, duty * period);
        if (flop2_)
            pulse_min = std::min(pulse_min, (1 - duty) * period);
    }
    cycle_enabled_ = flop2_;
    flop2_ = flop1_;
    flop1_ = analog.lines.out_en;
    last_edge_ = at;
    quiet_since_ = at;
    if (cycle_enabled_ && first_pulse < 0 && out_en_rise >= 0 && at >= out_en_rise)
        first_pulse = at;
    if (!flop1_ && !flop2_ && !cycle_enabled_ && !analog.lines.out_en)
        gate_tracking_ = false;
    if (in_reset_ && gate_tracking_)
        gate_clear_at_ = at + analog.blocks().gate_stop_timeout;
}

// In reset, a ring that has made no edge for the time-out has stopped, and the gate's flops and
// latch are cleared. The pulse this cuts began at the last ring rise.
void Simulation::gate_time_out(double at)
{
    gate_clear_at_ = -1;
    if (!in_reset_ || !gate_tracking_)
        return;
    double quiet = analog.blocks().gate_stop_timeout;
    if (at < quiet_since_ + quiet) {
        gate_clear_at_ = quiet_since_ + quiet;
        return;
    }
    if (cycle_enabled_ && last_edge_ >= 0 && at > pulse_from && at < pulse_to)
        pulse_min = std::min(pulse_min, at - last_edge_);
    flop1_ = flop2_ = cycle_enabled_ = false;
    gate_tracking_ = analog.lines.out_en;
}

void Simulation::run(double until)
{
    const Blocks& blocks = analog.blocks();
    const double never = 1e30;
    while (analog.time < until) {
        // next timed event, with the reference's rises inside a stop skipped
        while (!ref_high_ && ref_time(ref_index_) >= ref_stop_from && ref_time(ref_index_) < ref_stop_to)
            ++ref_index_;
        double ref_edge = ref_high_ ? ref_time(ref_index_ - 1) + blocks.ref_period / 2 : ref_time(ref_index_);
        double next = std::min(until, ref_edge);
        if (!pending_.empty())
            next = std::min(next, pending_.front().time);
        if (!schedule.empty())
            next = std::min(next, schedule.front().time);
        if (!writes_.empty())
            next = std::min(next, writes_.front().time);
        if (reset_assert_ >= 0)
            next = std::min(next, reset_assert_);
        if (reset_release_ >= 0)
            next = std::min(next, reset_release_);
        if (gate_clear_at_ >= 0)
            next = std::min(next, gate_clear_at_);
        if (reset_at_ >= 0)
            next = std::min(next, reset_at_);
        if (!up_samples_.empty())
            next = std::min(next, up_samples_.front());
        if (!down_samples_.empty())
            next = std::min(next, down_samples_.front());
        if (arm_at_ >= 0)
            next = std::min(next, arm_at_);
        if (!fb_pending_.empty())
            next = std::min(next, fb_pending_.front().first);
        next = std::max(next, analog.time);

        // ring edges that come first: the divider's count, and the gate's flops
        double target = never;
        if (armed_)
            target = fb_rise_next_ ? fb_rise_phase_ : fb_fall_phase_;
        if (gate_tracking_)
            target = std::min(target, next_edge_phase_);
        double at;
        if (target < never && analog.reach(target, next, at)) {
            ++events;
            if (gate_tracking_ && target >= next_edge_phase_) {
                ring_edge(at);
                next_edge_phase_ = std::floor(analog.phase + 1e-9) + 1;
            }
            if (armed_ && target >= (fb_rise_next_ ? fb_rise_phase_ : fb_fall_phase_)) {
                const DividerRatio& divider = blocks.divider.at(analog.lines.ratio);
                fb_pending_.push_back({at + divider.delay, fb_rise_next_});
                if (fb_rise_next_) {
                    fb_rise_next_ = false;
                } else {
                    fb_rise_next_ = true;
                    fb_rise_phase_ += analog.lines.ratio;
                    fb_fall_phase_ = fb_rise_phase_ + divider.high_cycles;
                }
            }
            continue;
        }
        if (target >= never)
            analog.advance(next);
        if (gate_tracking_ && next_edge_phase_ <= analog.phase)
            next_edge_phase_ = std::floor(analog.phase) + 1;
        double now = analog.time;
        if (now >= until)
            break;
        ++events;

        // reset of the logic: its outputs change at once on the assert, and the gate starts
        // its time-out from the later of the assert and the ring's last edge
        if (reset_assert_ >= 0 && now >= reset_assert_ && (reset_release_ < 0 || reset_assert_ <= reset_release_)) {
            reset_assert_ = -1;
            if (top_) {
                top_->rst_ni = 0;
                top_->eval();
                read_logic(now);
            }
            in_reset_ = true;
            if (gate_tracking_)
                gate_clear_at_ = std::max(now, quiet_since_) + blocks.gate_stop_timeout;
            continue;
        }
        if (reset_release_ >= 0 && now >= reset_release_) {
            reset_release_ = -1;
            in_reset_ = false;
            gate_clear_at_ = -1;
            if (top_) {
                top_->rst_ni = 1;
                top_->eval();
            }
            continue;
        }
        if (gate_clear_at_ >= 0 && now >= gate_clear_at_) {
            gate_time_out(now);
            continue;
        }

        // register writes
        if (!writes_.empty() && now >= writes_.front().time) {
            Write w = writes_.front();
            writes_.pop_front();
            if (top_) {
                top_->wr_en_i = (w.data & 0x100) != 0;
                top_->wr_addr_i = w.address;
                top_->wr_data_i = w.data & 0xff;
                top_->eval();
            }
            continue;
        }

        // lines reach the analog part
        if (!pending_.empty() && now >= pending_.front().time) {
            apply(pending_.front().lines);
            pending_.pop_front();
            continue;
        }
        if (!schedule.empty() && now >= schedule.front().time) {
            apply(schedule.front().lines);
            schedule.pop_front();
            continue;
        }

        // the divider counts ring rises from the one after it is armed
        if (arm_at_ >= 0 && now >= arm_at_) {
            arm_at_ = -1;
            armed_ = true;
            if (now > arm_shift_after) {
                if (arm_fraction >= 0)
                    analog.phase = std::floor(analog.phase) + arm_fraction;
                else
                    analog.phase += arm_shift;
                arm_shift_after = 1e30;
            }
            armed_fraction = analog.phase - std::floor(analog.phase);
            // the held fb falls first, as it would after the rise one cycle before the first
            const DividerRatio& divider = blocks.divider.at(analog.lines.ratio);
            double first = std::floor(analog.phase) + divider.first_edge;
            fb_rise_phase_ = first - analog.lines.ratio;
            fb_fall_phase_ = std::max(fb_rise_phase_ + divider.high_cycles, std::floor(analog.phase) + 1);
            fb_rise_next_ = !fb_;
            if (fb_rise_next_)
                fb_rise_phase_ = first;
            continue;
        }

        // fb edges at the detector and the logic
        if (!fb_pending_.empty() && now >= fb_pending_.front().first) {
            bool rise = fb_pending_.front().second;
            fb_pending_.pop_front();
            if (rise) {
                fb_edges.push_back(now);
                fb_vctrl.push_back(analog.vctrl);
                fb_vc1.push_back(analog.vc1);
                fb_vring.push_back(analog.vring);
                if (!analog.lines.pfd_rst) {
                    if (!analog.down)
                        cycle_fb_ = now;
                    analog.down = true;
                    if (analog.up)
                        reset_at_ = now + blocks.reset_width;
                    down_samples_.push_back(now + blocks.sample_delay);
                }
            }
            logic_fb(rise);
            continue;
        }

        // the detector's reset ends both pulses
        if (reset_at_ >= 0 && now >= reset_at_) {
            reset_at_ = -1;
            pulse_excess(cycle_fb_ - cycle_ref_);
            analog.up = analog.down = false;
            continue;
        }

        // late samples up and dn a sampling delay behind their own edges
        if (!up_samples_.empty() && now >= up_samples_.front()) {
            up_samples_.pop_front();
            up_sample_ = analog.up && !analog.lines.pfd_rst;
            late_ = up_sample_ || down_sample_;
            continue;
        }
        if (!down_samples_.empty() && now >= down_samples_.front()) {
            down_samples_.pop_front();
            down_sample_ = analog.down && !analog.lines.pfd_rst;
            late_ = up_sample_ || down_sample_;
            continue;
        }

        // reference edges
        if (now >= ref_edge) {
            if (!ref_high_) {
                ref_edges.push_back(now);
                if (!analog.lines.pfd_rst) {
                    if (!analog.up)
                        cycle_ref_ = now;
                    analog.up = true;
                    if (analog.down)
                        reset_at_ = now + blocks.reset_width;
                    up_samples_.push_back(now + blocks.sample_delay);
                }
                ref_high_ = true;
                ++ref_index_;
                if (top_) {
                    clock_logic(true);
                    read_logic(now);
                }
            } else {
                ref_high_ = false;
                if (top_)
                    clock_logic(false);
            }
            continue;
        }
    }
}

}  // namespace pomrel
