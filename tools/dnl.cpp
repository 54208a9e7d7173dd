// DNL and INL of the band DAC from its feedback fraction at every code
#include "wave.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

using namespace pomrel;

namespace {

const char* usage = "dnl --codes FILE [--bits B]";

bool parse_code(const std::string& word, long& code)
{
    char* end = nullptr;
    errno = 0;
    code = std::strtol(word.c_str(), &end, 10);
    return !word.empty() && end == word.c_str() + word.size() && errno == 0;
}

std::vector<double> read_codes(const std::string& path, long count)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot open " + path);

    std::vector<double> fractions(count, NAN);
    std::vector<long> seen_on(count, 0);  // line number, 0 while absent
    std::string line;
    long number = 0;

    while (std::getline(file, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::istringstream stream(line);
        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);
        if (words.empty() || words.front()[0] == '#')
            continue;

        std::string where = path + ":" + std::to_string(number);
        long code;
        double fraction;
        if (words.size() != 2 || !parse_code(words[0], code) || !parse_number(words[1], fraction))
            throw Error(where + ": expected 'code fraction', found '" + line + "'");
        if (code < 0 || code >= count)
            throw Error(where + ": code " + words[0] + " lies outside 0.."
                        + std::to_string(count - 1));
        if (seen_on[code])
            throw Error(where + ": code " + std::to_string(code) + " already given on line "
                        + std::to_string(seen_on[code]));
        seen_on[code] = number;
        fractions[code] = fraction;
    }
    if (file.bad())
        throw Error("read error on " + path);

    // every code present
    std::string missing;
    long absent = 0;
    for (long code = 0; code < count; ++code)
        if (!seen_on[code]) {
            ++absent;
            if (absent <= 8)
                missing += " " + std::to_string(code);
        }
    if (absent)
        throw Error(path + " holds " + std::to_string(count - absent) + " of "
                    + std::to_string(count) + " codes, missing" + missing
                    + (absent > 8 ? " ..." : ""));
    return fractions;
}

void measure(int argc, char** argv, Report& report)
{
    Options options(argc, argv, {{"codes", true}, {"bits", false}});
    long bits = options.whole("bits", 5);
    if (bits > 16)
        throw Error("--bits must lie between 1 and 16");
    long count = 1L << bits;
    auto fraction = read_codes(options.text("codes"), count);

    // Both directions give the same figures because the average step carries the sign.
    long last = count - 1;
    if (fraction[last] == fraction[0])
        throw Error("codes 0 and " + std::to_string(last) + " give the same fraction, no span");
    double step = (fraction[last] - fraction[0]) / last;

    // worst step and worst code
    double dnl_max = -1;
    long worst = 0;
    double inl_max = 0;
    for (long code = 0; code < last; ++code) {
        double dnl = (fraction[code + 1] - fraction[code]) / step - 1;
        if (std::fabs(dnl) > dnl_max) {
            dnl_max = std::fabs(dnl);
            worst = code;
        }
    }
    for (long code = 0; code <= last; ++code)
        inl_max = std::fmax(inl_max, std::fabs((fraction[code] - fraction[0]) / step - code));

    report.add("dnl_max_lsb", dnl_max);
    report.add("dnl_worst_code", worst);
    report.add("inl_max_lsb", inl_max);
    report.add("codes", count);
}

}  // namespace

int main(int argc, char** argv)
{
    return run_tool(argc, argv, usage, measure);
}
