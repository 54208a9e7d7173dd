// Linearised loop: phase transfer from the reference to fb at one DVFS point and band
#pragma once

#include "blocks.hpp"
#include "loop.hpp"

#include <vector>

namespace pomrel {

struct LoopPoint {
    int ratio = 0;
    int band = 0;
    double vctrl = 0;          // where the band makes N x fref
    double vring = 0;
    double k_ring = 0;         // Hz/V at vring
    double current = 0;        // pump current, normal
    double current_gear = 0;
    double bandwidth = 0;      // closed-loop -3 dB, Hz
    double margin = 0;         // degrees
    double crossover = 0;      // Hz
    double bandwidth_gear = 0;
    double margin_gear = 0;
    double crossover_gear = 0;
};

// Every band whose usable window (vctrl lowest to highest) holds N x fref, at every ratio
std::vector<LoopPoint> loop_points(const Blocks& blocks, double lowest, double highest, Overrides gear = {});

// vctrl in [lowest, highest] at which the band makes the frequency, if it does
bool control_for(const Blocks& blocks, int temperature, int band, double frequency, double lowest,
                 double highest, double& control);

}  // namespace pomrel
