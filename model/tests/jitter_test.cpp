// Known answers for the jitter estimate
#include "../jitter.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

using amelok::LoopPoint;
using amelok::Params;

namespace {

constexpr double pi = 3.14159265358979323846;
int failures = 0;

void check(bool ok, const std::string& what)
{
    std::printf("%s %s\n", ok ? "pass" : "FAIL", what.c_str());
    if (!ok)
        ++failures;
}

bool near(double value, double expected, double tolerance)
{
    return std::fabs(value - expected) <= tolerance * std::fabs(expected);
}

std::string folder = "build/jitter-test";

struct Noise {
    double ring_white = 0, ring_flicker = 0, rail_sens = 0;
    double vtoi[2] = {0, 0}, pump[2] = {0, 0}, resistor[2] = {0, 0}, reference[2] = {0, 0}, divider[2] = {0, 0};
};

std::string text_of(const Noise& noise)
{
    std::ostringstream text;
    text.precision(10);
    text << "# test noise entries\n";
    text << "noise_ring_fm_white = " << noise.ring_white << "\n";
    text << "noise_ring_fm_flicker = " << noise.ring_flicker << "\n";
    text << "noise_rail_sens_per_a = " << noise.rail_sens << "\n";
    text << "noise_vtoi_a2 = " << noise.vtoi[0] << ' ' << noise.vtoi[1] << "\n";
    text << "noise_cp_a2 = " << noise.pump[0] << ' ' << noise.pump[1] << "\n";
    text << "noise_lpf_v2 = " << noise.resistor[0] << ' ' << noise.resistor[1] << "\n";
    text << "noise_ref_s2 = " << noise.reference[0] << ' ' << noise.reference[1] << "\n";
    text << "noise_div_s2 = " << noise.divider[0] << ' ' << noise.divider[1] << "\n";
    return text.str();
}

Params load_text(const std::string& text, const std::string& name)
{
    const std::string path = folder + "/" + name + ".txt";
    std::ofstream(path) << text;
    return Params::load(path);
}

Params load(const Noise& noise, const std::string& name)
{
    return load_text(text_of(noise), name);
}

double share(const amelok::JitterReport& report, const std::string& name)
{
    for (const auto& [source, ps] : report.by_source_ps)
        if (source == name)
            return ps;
    throw std::runtime_error("no source " + name);
}

LoopPoint typical()
{
    return {9e-6, 317e6, 16.0 / 3, 17.7e3, 50e-12, 1.27e-12, 533.333e6, 27};
}

// Closed-loop response of the type II, third-order loop, written out
std::complex<double> closed_form(const LoopPoint& loop, double f)
{
    const std::complex<double> s(0, 2 * pi * f);
    const double c = loop.c1_f + loop.c2_f;
    const auto z = (1.0 + s * loop.r_ohm * loop.c1_f) / (s * c * (1.0 + s * loop.r_ohm * loop.c1_f * loop.c2_f / c));
    const auto g = loop.icp_a * loop.kv_hz_per_v * z / (loop.n * s);
    return g / (1.0 + g);
}

// Simpson's rule on a linear grid, one million intervals
template <typename F>
double integrate(F density)
{
    const int intervals = 1000000;
    const double low = 10e3, high = 40e6, h = (high - low) / intervals;
    double sum = density(low) + density(high);
    for (int i = 1; i < intervals; ++i)
        sum += density(low + i * h) * (i % 2 ? 4 : 2);
    return sum * h / 3;
}

bool throws(const std::string& text, const std::string& name)
{
    try {
        amelok::estimate_jitter(load_text(text, name), typical(), "");
    } catch (const std::runtime_error&) {
        return true;
    }
    return false;
}

}

int main(int argc, char** argv)
{
    if (argc > 1)
        folder = argv[1];

    // white reference timing through a loop far wider than 40 MHz: jitter = sqrt(S (40 MHz - 10 kHz))
    {
        Noise noise;
        noise.reference[0] = 1e-30;
        LoopPoint wide = typical();
        wide.icp_a = 10.0;
        const auto report = amelok::estimate_jitter(load(noise, "wide"), wide, "");
        const double expected = std::sqrt(1e-30 * (40e6 - 10e3)) * 1e12;
        check(near(report.random_ps, expected, 2e-3), "white reference through a wide loop: " +
              std::to_string(report.random_ps) + " ps against " + std::to_string(expected));
    }

    // white reference timing at the typical loop against the closed form, integrated apart
    {
        Noise noise;
        noise.reference[0] = 4e-28;
        const auto report = amelok::estimate_jitter(load(noise, "typical"), typical(), "");
        const double f_out = 3 * typical().f_ring_hz;
        const double variance = integrate([&](double f) {
            return std::pow(2 * pi * f_out, 2) * std::norm(closed_form(typical(), f)) * 4e-28;
        });
        const double expected = std::sqrt(variance) / (2 * pi * f_out) * 1e12;
        check(near(share(report, "reference"), expected, 2e-3), "white reference at the typical loop: " +
              std::to_string(share(report, "reference")) + " ps against " + std::to_string(expected));
        check(near(report.random_ps, expected, 2e-3), "one source makes the total");
    }

    // white ring frequency noise, high-passed: against the closed form too
    {
        Noise noise;
        noise.ring_white = 1e-19;
        const auto report = amelok::estimate_jitter(load(noise, "ring"), typical(), "");
        const double f_ring = typical().f_ring_hz;
        const double variance = integrate([&](double f) {
            return 9 * std::norm(1.0 - closed_form(typical(), f)) * std::pow(f_ring / f, 2) * 1e-19;
        });
        const double expected = std::sqrt(variance) / (2 * pi * 3 * f_ring) * 1e12;
        check(near(share(report, "ring"), expected, 2e-3), "white ring noise at the typical loop: " +
              std::to_string(share(report, "ring")) + " ps against " + std::to_string(expected));
    }

    // white pump current into vctrl, through the filter and the ring, and the resistor through R and C1
    {
        Noise noise;
        noise.pump[0] = 1e-25;
        noise.resistor[0] = 3e-16;
        const auto report = amelok::estimate_jitter(load(noise, "pump"), typical(), "");
        const LoopPoint loop = typical();
        auto to_phase = [&](double f) {
            const std::complex<double> s(0, 2 * pi * f);
            const double c = loop.c1_f + loop.c2_f;
            const auto z = (1.0 + s * loop.r_ohm * loop.c1_f) / (s * c * (1.0 + s * loop.r_ohm * loop.c1_f * loop.c2_f / c));
            return 3.0 * 2 * pi * loop.kv_hz_per_v * z * (1.0 - closed_form(loop, f)) / s;
        };
        const double f_out = 3 * loop.f_ring_hz;
        const double pump = std::sqrt(integrate([&](double f) { return std::norm(to_phase(f)) * 1e-25; })) / (2 * pi * f_out) * 1e12;
        const double filter = std::sqrt(integrate([&](double f) {
            const std::complex<double> branch = loop.r_ohm + 1.0 / std::complex<double>(0, 2 * pi * f * loop.c1_f);
            return std::norm(to_phase(f) / branch) * 3e-16;
        })) / (2 * pi * f_out) * 1e12;
        check(near(share(report, "pump"), pump, 2e-3), "white pump current: " + std::to_string(share(report, "pump")) +
              " ps against " + std::to_string(pump));
        check(near(share(report, "filter"), filter, 2e-3), "white resistor voltage: " +
              std::to_string(share(report, "filter")) + " ps against " + std::to_string(filter));
    }

    // twice a source's density gives sqrt(2) times its jitter, for every source
    {
        Noise one;
        one.ring_white = 1e-19;
        one.ring_flicker = 1e-14;
        one.rail_sens = 300;
        one.vtoi[0] = 1e-24;
        one.vtoi[1] = 1e-19;
        one.pump[0] = 1e-25;
        one.pump[1] = 1e-20;
        one.resistor[0] = 3e-16;
        one.resistor[1] = 1e-12;
        one.reference[0] = 4e-28;
        one.reference[1] = 1e-24;
        one.divider[0] = 2e-28;
        one.divider[1] = 1e-24;
        Noise two = one;
        two.ring_white *= 2;
        two.ring_flicker *= 2;
        two.vtoi[0] *= 2;
        two.vtoi[1] *= 2;
        two.pump[0] *= 2;
        two.pump[1] *= 2;
        two.resistor[0] *= 2;
        two.resistor[1] *= 2;
        two.reference[0] *= 2;
        two.reference[1] *= 2;
        two.divider[0] *= 2;
        two.divider[1] *= 2;
        const auto base = amelok::estimate_jitter(load(one, "one"), typical(), folder + "/spectra.txt");
        const auto doubled = amelok::estimate_jitter(load(two, "two"), typical(), "");
        for (std::size_t i = 0; i < base.by_source_ps.size(); ++i) {
            const auto& [name, ps] = base.by_source_ps[i];
            check(ps > 0 && near(doubled.by_source_ps[i].second, std::sqrt(2.0) * ps, 1e-6),
                  "twice the density of " + name + " gives sqrt(2) times its jitter");
        }
        double sum = 0;
        for (const auto& [name, ps] : base.by_source_ps)
            sum += ps * ps;
        check(near(base.random_ps, std::sqrt(sum), 1e-9), "the total is the root sum of squares");
        check(base.by_source_ps.size() == 6, "six sources");

        // rail noise is the ring's frequency noise through the rail sensitivity
        Noise rail;
        rail.rail_sens = 300;
        rail.vtoi[0] = 1e-24;
        Noise same;
        same.ring_white = 300.0 * 300.0 * 1e-24;
        check(near(share(amelok::estimate_jitter(load(rail, "rail"), typical(), ""), "vtoi"),
                   share(amelok::estimate_jitter(load(same, "same"), typical(), ""), "ring"), 1e-9),
              "rail current noise acts as ring frequency noise through the sensitivity");

        // the spectra file: a header naming the sources and the reference column in dBc/Hz
        std::ifstream spectra(folder + "/spectra.txt");
        std::string header;
        std::getline(spectra, header);
        check(header == "f_hz ring vtoi pump filter reference divider", "spectra header: " + header);
        std::string line;
        int rows = 0;
        bool column_ok = false;
        while (std::getline(spectra, line)) {
            std::istringstream fields(line);
            double f, ring, vtoi, pump, filter, reference;
            fields >> f >> ring >> vtoi >> pump >> filter >> reference;
            if (rows++ == 60) {
                const double f_out = 3 * typical().f_ring_hz;
                const double expected = 10 * std::log10(std::pow(2 * pi * f_out, 2) *
                    std::norm(closed_form(typical(), f)) * (4e-28 + 1e-24 / f) / 2);
                column_ok = std::fabs(reference - expected) < 0.01;
            }
        }
        check(rows == 101 && column_ok, "spectra: 101 rows, reference column in dBc/Hz");
    }

    // a wider loop suppresses more of the ring's noise
    {
        Noise noise;
        noise.ring_white = 1e-19;
        noise.ring_flicker = 1e-14;
        LoopPoint wide = typical();
        wide.icp_a *= 2;
        const Params params = load(noise, "wider");
        const double narrow_ps = amelok::estimate_jitter(params, typical(), "").random_ps;
        const double wide_ps = amelok::estimate_jitter(params, wide, "").random_ps;
        check(wide_ps < 0.9 * narrow_ps, "a wider loop gives less ring jitter: " + std::to_string(wide_ps) + " ps against " +
              std::to_string(narrow_ps));

        // and passes more of the reference's
        Noise reference;
        reference.reference[0] = 4e-28;
        const Params in_band = load(reference, "in_band");
        check(amelok::estimate_jitter(in_band, wide, "").random_ps > amelok::estimate_jitter(in_band, typical(), "").random_ps,
              "a wider loop gives more reference jitter");
    }

    // missing or garbled entries
    {
        Noise noise;
        noise.reference[0] = 4e-28;
        const std::string good = text_of(noise);
        check(!throws(good, "good"), "complete entries are read");
        auto without = [&](const std::string& key) {
            std::istringstream lines(good);
            std::string line, text;
            while (std::getline(lines, line))
                if (line.rfind(key + " ", 0) != 0)
                    text += line + "\n";
            return text;
        };
        for (const char* key : {"noise_ring_fm_white", "noise_ring_fm_flicker", "noise_rail_sens_per_a", "noise_vtoi_a2",
                                "noise_cp_a2", "noise_lpf_v2", "noise_ref_s2", "noise_div_s2"})
            check(throws(without(key), "without"), std::string("missing ") + key + " throws");
        check(throws(without("noise_cp_a2") + "noise_cp_a2 = 1e-25\n", "short"), "one value where two are needed throws");
        check(throws(without("noise_cp_a2") + "noise_cp_a2 = 1e-25 2e-20 3\n", "long"), "three values throw");
        check(throws(without("noise_ref_s2") + "noise_ref_s2 = -4e-28 0\n", "negative"), "a negative density throws");
        check(throws(without("noise_ref_s2") + "noise_ref_s2 = 4e-28 zero\n", "word"), "a word throws");
        check(throws(without("noise_ring_fm_white") + "noise_ring_fm_white = 1e-19 2e-19\n", "pair"),
              "two values for a scalar throw");
        LoopPoint broken = typical();
        broken.c2_f = 0;
        bool thrown = false;
        try {
            amelok::estimate_jitter(load_text(good, "loop"), broken, "");
        } catch (const std::runtime_error&) {
            thrown = true;
        }
        check(thrown, "a loop point without C2 throws");
    }

    std::printf("%s\n", failures ? "jitter test FAILED" : "jitter test passed");
    return failures ? 1 : 0;
}
