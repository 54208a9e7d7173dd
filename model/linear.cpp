#include "linear.hpp"

#include <algorithm>
#include <cmath>
#include <complex>

namespace pomrel {

namespace {

using Complex = std::complex<double>;

struct Gains {
    double current, k_ring, gain, ratio;
    Filter filter;
    double omega, zeta;
    double ref_period;
};

// L(s) = Icp Z(s) G P(s) K_ring exp(-s T / 2) / (N s), with G = d vring / d vctrl of the band
Complex open_loop(const Gains& g, double frequency)
{
    Complex s(0, 2 * M_PI * frequency);
    const Filter& f = g.filter;
    double total = f.c1 + f.c2, series = f.c1 * f.c2 / total;
    Complex filter = (1.0 + s * f.r * f.c1) / (s * total * (1.0 + s * f.r * series));
    Complex regulator = g.omega * g.omega / (s * s + 2 * g.zeta * g.omega * s + g.omega * g.omega);
    Complex sampling = std::exp(-s * g.ref_period / 2.0);
    return g.current * filter * regulator * g.k_ring * g.gain * sampling / (g.ratio * s);
}

// Phase of L without wrapping: the two integrators, the zero, the C2 pole, the regulator, the delay
double open_loop_phase(const Gains& g, double frequency)
{
    double w = 2 * M_PI * frequency;
    const Filter& f = g.filter;
    double series = f.c1 * f.c2 / (f.c1 + f.c2);
    double phase = -M_PI + std::atan(w * f.r * f.c1) - std::atan(w * f.r * series);
    phase -= std::atan2(2 * g.zeta * g.omega * w, g.omega * g.omega - w * w);
    phase -= w * g.ref_period / 2;
    return phase;
}

void analyse(const Gains& g, double& bandwidth, double& margin, double& crossover)
{
    // closed loop: the highest frequency at which |L / (1 + L)| is still at -3 dB
    const double low = 1e4, high = 1e9;
    const int points = 4000;
    double ratio = std::pow(high / low, 1.0 / points);
    double above = -1, cross = -1;
    for (int i = points; i >= 0 && above < 0; --i) {
        double frequency = low * std::pow(ratio, i);
        Complex l = open_loop(g, frequency);
        if (std::abs(l / (1.0 + l)) >= M_SQRT1_2)
            above = frequency;
    }
    for (int i = points; i >= 0 && cross < 0; --i) {
        double frequency = low * std::pow(ratio, i);
        if (std::abs(open_loop(g, frequency)) >= 1)
            cross = frequency;
    }
    if (above < 0 || cross < 0)
        throw Error("the linear loop has no bandwidth between 10 kHz and 1 GHz");

    // refine both by bisection
    double a = above, b = above * ratio;
    for (int i = 0; i < 60; ++i) {
        double m = std::sqrt(a * b);
        Complex l = open_loop(g, m);
        (std::abs(l / (1.0 + l)) >= M_SQRT1_2 ? a : b) = m;
    }
    bandwidth = a;
    a = cross;
    b = cross * ratio;
    for (int i = 0; i < 60; ++i) {
        double m = std::sqrt(a * b);
        (std::abs(open_loop(g, m)) >= 1 ? a : b) = m;
    }
    crossover = a;
    margin = 180 + open_loop_phase(g, crossover) * 180 / M_PI;
}

}  // namespace

bool control_for(const Blocks& blocks, int temperature, int band, double frequency, double lowest, double highest,
                 double& control)
{
    const RingCurve& ring = blocks.ring.at(temperature);
    auto made = [&](double v) {
        double supply = blocks.vring_at(band, v);
        return supply < ring.freq.x.front() ? 0.0 : ring.freq(supply);
    };
    // above the measured curve's top the regulator is out of its range
    double top = blocks.regulator_vctrl + (ring.freq.x.back() - blocks.regulator[band].vring) / blocks.regulator[band].gain;
    double a = lowest, b = std::min(highest, top);
    if (b <= a || made(a) > frequency || made(b) < frequency)
        return false;
    for (int i = 0; i < 60; ++i) {
        double m = 0.5 * (a + b);
        (made(m) < frequency ? a : b) = m;
    }
    control = 0.5 * (a + b);
    return true;
}

std::vector<LoopPoint> loop_points(const Blocks& blocks, double lowest, double highest, Overrides gear)
{
    std::vector<LoopPoint> points;
    const RingCurve& ring = blocks.ring.at(blocks.temperature);
    for (int ratio = 8; ratio <= 16; ratio += 2) {
        double frequency = ratio / blocks.ref_period;
        for (int band = 0; band < 32; ++band) {
            LoopPoint p;
            if (!control_for(blocks, blocks.temperature, band, frequency, lowest, highest, p.vctrl))
                continue;
            p.ratio = ratio;
            p.band = band;
            p.vring = blocks.vring_at(band, p.vctrl);
            p.k_ring = ring.freq.slope(p.vring, 0.01);
            p.current = 0.5 * (blocks.pump_up[ratio][0](p.vctrl) + blocks.pump_down[ratio][0](p.vctrl));
            p.current_gear = 0.5 * (blocks.pump_up[ratio][1](p.vctrl) + blocks.pump_down[ratio][1](p.vctrl));
            Filter geared = blocks.filter[1];
            if (gear.current_ratio > 0)
                p.current_gear = p.current * gear.current_ratio;
            if (gear.r_ratio > 0)
                geared.r = blocks.filter[0].r * gear.r_ratio;
            const RegulatorBand& regulator = blocks.regulator[band];
            Gains normal{p.current, p.k_ring, regulator.gain, double(ratio), blocks.filter[0],
                         regulator.omega, regulator.zeta, blocks.ref_period};
            Gains geared_gains = normal;
            geared_gains.current = p.current_gear;
            geared_gains.filter = geared;
            analyse(normal, p.bandwidth, p.margin, p.crossover);
            analyse(geared_gains, p.bandwidth_gear, p.margin_gear, p.crossover_gear);
            points.push_back(p);
        }
    }
    return points;
}

}  // namespace pomrel
