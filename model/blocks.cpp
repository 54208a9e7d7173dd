#include "blocks.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace pomrel {

class JsonReader {
public:
    explicit JsonReader(const std::string& text) : text_(text) {}

    Json value()
    {
        space();
        if (at_ >= text_.size())
            fail("unexpected end");
        char c = text_[at_];
        Json out;
        if (c == '{') {
            out.kind_ = Json::Kind::object;
            ++at_;
            space();
            if (peek() == '}') {
                ++at_;
                return out;
            }
            while (true) {
                space();
                std::string key = string();
                space();
                expect(':');
                out.members_[key] = value();
                space();
                if (peek() == ',') {
                    ++at_;
                    continue;
                }
                expect('}');
                return out;
            }
        }
        if (c == '[') {
            out.kind_ = Json::Kind::array;
            ++at_;
            space();
            if (peek() == ']') {
                ++at_;
                return out;
            }
            while (true) {
                out.items_.push_back(value());
                space();
                if (peek() == ',') {
                    ++at_;
                    continue;
                }
                expect(']');
                return out;
            }
        }
        if (c == '"') {
            out.kind_ = Json::Kind::string;
            out.text_ = string();
            return out;
        }
        if (text_.compare(at_, 4, "true") == 0 || text_.compare(at_, 5, "false") == 0) {
            out.kind_ = Json::Kind::boolean;
            out.number_ = text_[at_] == 't';
            at_ += text_[at_] == 't' ? 4 : 5;
            return out;
        }
        if (text_.compare(at_, 4, "null") == 0) {
            at_ += 4;
            return out;
        }
        const char* start = text_.c_str() + at_;
        char* end = nullptr;
        out.kind_ = Json::Kind::number;
        out.number_ = std::strtod(start, &end);
        if (end == start)
            fail("bad value");
        at_ += end - start;
        return out;
    }

    void finish()
    {
        space();
        if (at_ != text_.size())
            fail("text after the value");
    }

private:
    const std::string& text_;
    size_t at_ = 0;

    char peek() const { return at_ < text_.size() ? text_[at_] : '\0'; }
    void space()
    {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }
    void expect(char c)
    {
        if (peek() != c)
            fail(std::string("expected '") + c + "'");
        ++at_;
    }
    std::string string()
    {
        expect('"');
        std::string out;
        while (at_ < text_.size() && text_[at_] != '"') {
            if (text_[at_] == '\\')
                ++at_;
            out += text_[at_++];
        }
        expect('"');
        return out;
    }
    [[noreturn]] void fail(const std::string& what) const
    {
        throw Error("blocks file: " + what + " at character " + std::to_string(at_));
    }
};

Json Json::parse(const std::string& text)
{
    JsonReader reader(text);
    Json out = reader.value();
    reader.finish();
    return out;
}

double Json::number() const
{
    if (kind_ != Kind::number)
        throw Error("blocks file: a number was expected");
    return number_;
}

const std::string& Json::text() const
{
    if (kind_ != Kind::string)
        throw Error("blocks file: a string was expected");
    return text_;
}

const std::vector<Json>& Json::items() const
{
    if (kind_ != Kind::array)
        throw Error("blocks file: a list was expected");
    return items_;
}

const std::map<std::string, Json>& Json::members() const
{
    if (kind_ != Kind::object)
        throw Error("blocks file: an object was expected");
    return members_;
}

bool Json::has(const std::string& key) const
{
    return kind_ == Kind::object && members_.count(key);
}

const Json& Json::at(const std::string& key) const
{
    auto found = members().find(key);
    if (found == members_.end())
        throw Error("blocks file: no entry '" + key + "'");
    return found->second;
}

std::vector<double> Json::numbers() const
{
    std::vector<double> out;
    for (const auto& item : items())
        out.push_back(item.number());
    return out;
}

double Curve::operator()(double at) const
{
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    size_t high = std::upper_bound(x.begin(), x.end(), at) - x.begin();
    size_t low = high - 1;
    double share = (at - x[low]) / (x[high] - x[low]);
    return y[low] + share * (y[high] - y[low]);
}

double Curve::slope(double at, double span) const
{
    double low = std::max(x.front(), at - span), high = std::min(x.back(), at + span);
    return ((*this)(high) - (*this)(low)) / (high - low);
}

namespace {

Curve curve(const std::vector<double>& x, const std::vector<double>& y, const std::string& what)
{
    if (x.size() != y.size() || x.size() < 2)
        throw Error("blocks file: " + what + " needs two equal lists of at least two points");
    for (size_t i = 1; i < x.size(); ++i)
        if (!(x[i] > x[i - 1]))
            throw Error("blocks file: " + what + " is not in increasing order");
    return {x, y};
}

}  // namespace

Blocks Blocks::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    Json root = Json::parse(text.str());

    Blocks blocks;
    blocks.corner = root.at("corner").text();
    blocks.ref_period = root.at("ref_period").number();
    blocks.vdd = root.at("vdd").number();
    blocks.temperature = static_cast<int>(root.at("temperature").number());
    blocks.beta = root.at("dac_beta").numbers();
    if (blocks.beta.size() != 32)
        throw Error("blocks file: the band DAC needs 32 fractions");

    // regulator
    const Json& regulator = root.at("regulator");
    blocks.regulator_vctrl = regulator.at("vctrl").number();
    blocks.regulator.resize(32);
    std::vector<bool> seen(32, false);
    for (const auto& band : regulator.at("bands").items()) {
        int k = static_cast<int>(band.at("band").number());
        if (k < 0 || k > 31)
            throw Error("blocks file: regulator band out of range");
        blocks.regulator[k] = {band.at("vring").number(), band.at("gain").number(), band.at("omega").number(),
                               band.at("zeta").number()};
        seen[k] = true;
    }
    if (std::count(seen.begin(), seen.end(), false))
        throw Error("blocks file: the regulator misses a band");
    const Json& slew = regulator.at("slew");
    blocks.slew = curve(slew.at("vring").numbers(), slew.at("rate").numbers(), "the regulator's slew");

    // ring
    for (const auto& [key, ring] : root.at("ring").members()) {
        RingCurve found;
        found.freq = curve(ring.at("vring").numbers(), ring.at("freq").numbers(), "a ring curve");
        found.duty = curve(ring.at("duty_vring").numbers(), ring.at("duty").numbers(), "a duty curve");
        blocks.ring[std::stoi(key)] = found;
    }
    if (!blocks.ring.count(blocks.temperature))
        throw Error("blocks file: no ring curve at the corner's temperature");

    // pump
    const Json& pump = root.at("pump");
    std::vector<double> vctrl = pump.at("vctrl").numbers();
    for (int ratio = 8; ratio <= 16; ratio += 2)
        for (int gear = 0; gear < 2; ++gear) {
            std::string tail = std::to_string(ratio) + "_" + std::to_string(gear);
            blocks.pump_up[ratio][gear] = curve(vctrl, pump.at("up_" + tail).numbers(), "pump up " + tail);
            blocks.pump_down[ratio][gear] = curve(vctrl, pump.at("dn_" + tail).numbers(), "pump dn " + tail);
        }

    // filter, detector, divider, precharge, logic
    for (int gear = 0; gear < 2; ++gear) {
        const Json& filter = root.at("filter").at(gear ? "gear" : "normal");
        blocks.filter[gear] = {filter.at("r").number(), filter.at("c1").number(), filter.at("c2").number()};
    }
    blocks.reset_width = root.at("detector").at("reset_width").number();
    blocks.sample_delay = root.at("detector").at("sample_delay").number();

    for (const auto& [key, ratio] : root.at("divider").members())
        blocks.divider[std::stoi(key)] = {static_cast<int>(ratio.at("first_edge").number()),
                                          ratio.at("delay").number(), ratio.at("high_cycles").number(),
                                          ratio.at("arm_delay").number()};
    for (int ratio = 8; ratio <= 16; ratio += 2)
        if (!blocks.divider.count(ratio))
            throw Error("blocks file: no divider figures at N = " + std::to_string(ratio));
    const Json& precharge = root.at("precharge");
    for (const auto& [key, level] : precharge.at("vpre").members())
        blocks.vpre[std::stoi(key)] = level.number();
    blocks.precharge_level = precharge.at("level").number();
    blocks.precharge_time = precharge.at("time_constant").number();
    blocks.logic_delay = root.at("logic_delay").number();
    for (const auto& [key, ratio] : root.at("gear_kick").members()) {
        for (const char* edge : {"on", "off"}) {
            const Json& kick = ratio.at(edge);
            GearKick found{kick.at("vctrl_charge").number(), kick.at("vc1_charge").number()};
            (edge[1] == 'n' ? blocks.gear_on : blocks.gear_off)[std::stoi(key)] = found;
        }
    }
    if (blocks.gear_on.empty())
        throw Error("blocks file: no gear kick");
    // a blocks file without the gear-end run or the charge against phase error can't model the
    // pump's charge, so it is refused rather than read without it
    for (const auto& [key, ratio] : root.at("gear_pulse").members()) {
        if (key == "vctrl")
            continue;
        blocks.gear_pulse[std::stoi(key)] = {ratio.at("normal_excess").number(), ratio.at("gear_excess").number(),
                                             ratio.at("end_tail").numbers()};
    }
    if (blocks.gear_pulse.empty())
        throw Error("blocks file: the gear-end run has no ratio");
    for (const auto& [key, ratio] : root.at("pump_charge").members()) {
        if (key == "vctrl")
            continue;
        blocks.extra_width[std::stoi(key)] =
            curve(ratio.at("error").numbers(), ratio.at("width").numbers(), "the pump's charge at N = " + key);
    }
    if (blocks.extra_width.empty())
        throw Error("blocks file: the pump's charge against phase error has no ratio");
    return blocks;
}

// Level and slope from the regulator run at its vctrl
double Blocks::vring_at(int band, double vctrl) const
{
    return regulator[band].vring + (vctrl - regulator_vctrl) * regulator[band].gain;
}

namespace {

double mix(double low, double high, double share)
{
    return low + share * (high - low);
}

}  // namespace

// Straight between the measured ratios, held beyond them
GearKick Blocks::gear_kick(int ratio, bool on) const
{
    auto [low, high, share] = bracket(on ? gear_on : gear_off, ratio, "gear kick");
    return {mix(low.vctrl_charge, high.vctrl_charge, share), mix(low.vc1_charge, high.vc1_charge, share)};
}

// Straight between the measured ratios, held beyond them
GearPulse Blocks::pulse_at(int ratio) const
{
    auto [low, high, share] = bracket(gear_pulse, ratio, "gear-end run (gear_pulse)");
    GearPulse found{mix(low.normal_excess, high.normal_excess, share), mix(low.gear_excess, high.gear_excess, share),
                    {}};
    for (std::size_t i = 0; i < std::min(low.end_tail.size(), high.end_tail.size()); ++i)
        found.end_tail.push_back(mix(low.end_tail[i], high.end_tail[i], share));
    return found;
}

// The extra width at the phase error, straight between the measured ratios and held beyond them,
// times the mean of the up and dn currents at vctrl
double Blocks::pulse_charge(int ratio, double error, double vctrl) const
{
    auto [low, high, share] = bracket(extra_width, ratio, "pump charge against phase error (pump_charge)");
    double mean = 0.5 * (pump_up[ratio][0](vctrl) + pump_down[ratio][0](vctrl));
    return mix(low(error), high(error), share) * mean;
}

// The driver's own error at the corner carries over to the other temperatures.
double Blocks::precharge_at(int temp) const
{
    auto found = vpre.find(temp);
    if (found == vpre.end())
        throw Error("blocks file: no vpre at " + std::to_string(temp) + " C");
    return found->second + precharge_level - vpre.at(temperature);
}

}  // namespace pomrel
