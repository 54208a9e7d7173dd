// Block figures measured by the model bench at one corner, as read from blocks.json
#pragma once

#include <iterator>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace pomrel {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Json {
public:
    enum class Kind { null, boolean, number, string, array, object };

    static Json parse(const std::string& text);

    Kind kind() const { return kind_; }
    double number() const;
    const std::string& text() const;
    const std::vector<Json>& items() const;
    const Json& at(const std::string& key) const;
    bool has(const std::string& key) const;
    std::vector<double> numbers() const;
    const std::map<std::string, Json>& members() const;

private:
    Kind kind_ = Kind::null;
    double number_ = 0;
    std::string text_;
    std::vector<Json> items_;
    std::map<std::string, Json> members_;
    friend class JsonReader;
};

// Piecewise-linear y(x) over increasing x, held flat outside its ends unless told otherwise
struct Curve {
    std::vector<double> x, y;
    double operator()(double at) const;
    double slope(double at, double span) const;
};

struct Filter {
    double r, c1, c2;
};

struct RegulatorBand {
    double vring;   // ring supply at the bench's vctrl
    double gain;    // d vring / d vctrl
    double omega;   // natural frequency of the fitted pole pair, rad/s
    double zeta;    // its damping
};

struct RingCurve {
    Curve freq;     // Hz against vring; below the first point the ring is stopped
    Curve duty;     // high share of a cycle at the output against vring
};

struct DividerRatio {
    int first_edge;       // ring rise, counted from the first after arming, that gives the first fb rise
    double delay;         // fb rise behind that ring rise
    double high_cycles;   // fb high time in ring periods
    double arm_delay;     // arming behind the release of div_rst
};

// The detector and pump in lock, from the gear-end run: the charge each cycle leaves beyond the
// static currents over the pulses, normal and in gear, and the extra charge of each cycle from a
// gear end on (the edge's own cycle first), which the pump idle does not show
struct GearPulse {
    double normal_excess = 0;
    double gear_excess = 0;
    std::vector<double> end_tail;
};

// Charge a gear edge leaves on the filter's two capacitors, pump idle
struct GearKick {
    double vctrl_charge = 0;
    double vc1_charge = 0;
};

// The two measured entries of a per-N map around a ratio and the share of the upper one: the
// nearest entry twice beyond the measured ratios and at a measured one
template <class Value>
struct Bracket {
    const Value& low;
    const Value& high;
    double share;
};

template <class Value>
Bracket<Value> bracket(const std::map<int, Value>& table, int ratio, const std::string& what)
{
    if (table.empty())
        throw Error("blocks file: no " + what);
    auto high = table.lower_bound(ratio);
    if (high == table.end())
        return {std::prev(high)->second, std::prev(high)->second, 0.0};
    if (high->first == ratio || high == table.begin())
        return {high->second, high->second, 0.0};
    auto low = std::prev(high);
    return {low->second, high->second, double(ratio - low->first) / (high->first - low->first)};
}

struct Blocks {
    std::string corner;
    double ref_period = 0;
    double vdd = 0;
    int temperature = 0;
    std::vector<double> beta;
    double regulator_vctrl = 0;
    std::vector<RegulatorBand> regulator;
    Curve slew;                              // downward rate of vring against vring, V/s
    std::map<int, RingCurve> ring;           // by temperature
    Curve pump_up[17][2], pump_down[17][2];  // by N and gear, A against vctrl
    Filter filter[2];                        // normal and gear
    double reset_width = 0;
    double sample_delay = 0;
    std::map<int, DividerRatio> divider;     // by N
    std::map<int, double> vpre;              // by temperature
    double precharge_level = 0;              // what the driver leaves on the filter at the corner
    double precharge_time = 0;               // its time constant from the rise of pre
    double logic_delay = 0;
    // The output gate's stopped-clock time-out in reset: last clock edge to the clear, 2.2 to
    // 4.3 ns over ff_cold to ss_hot in the outbuf bench (3a31259), 3.0 ns at tt
    double gate_stop_timeout = 3.0e-9;
    std::map<int, GearKick> gear_on, gear_off;   // by N
    std::map<int, GearPulse> gear_pulse;         // by N
    // The detector and pump held at a fixed phase error (fb behind ref, s), gear off: the charge a
    // cycle beyond the static currents over the pulses, as a width (s) of the mean of the up and
    // dn currents, by N
    std::map<int, Curve> extra_width;

    GearPulse pulse_at(int ratio) const;
    // that charge at a phase error, with the pump's currents at vctrl
    double pulse_charge(int ratio, double error, double vctrl) const;

    GearKick gear_kick(int ratio, bool on) const;

    static Blocks read(const std::string& path);
    double vring_at(int band, double vctrl) const;
    double precharge_at(int temperature) const;
};

}  // namespace pomrel
