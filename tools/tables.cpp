// Sizing tables for sg13_lv_nmos/pmos and a kit-device inverter, from ngspice
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "signal.hpp"
#include "wrdata.hpp"

namespace {

std::string table_dir;

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    if (!file)
        throw std::runtime_error("cannot write " + path);
}

// The kit's .spiceinit loads the OSDI models. One thread a run, because the
// machine is shared with the other simulations.
void write_spiceinit()
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root)
        throw std::runtime_error("PDK_ROOT is not set");
    std::string source = std::string(pdk_root) + "/ihp-sg13g2/libs.tech/ngspice/.spiceinit";
    std::ifstream file(source);
    if (!file)
        throw std::runtime_error("cannot read " + source);
    std::stringstream text;
    text << file.rdbuf();
    write_file(table_dir + "/.spiceinit", text.str() + "\nset num_threads=1\n");
}

// Runs one deck and reads the wrdata file it writes
amelok::Waveform simulate(const std::string& name, const std::string& deck)
{
    write_file(table_dir + "/" + name + ".cir", deck);
    std::remove((table_dir + "/" + name + ".data").c_str());

    std::string command = "cd '" + table_dir + "' && ngspice -b " + name + ".cir > " + name + ".log 2>&1";
    int status = std::system(command.c_str());
    if (status != 0)
        throw std::runtime_error("ngspice failed on " + name + ".cir (see " + table_dir + "/" + name + ".log)");

    try {
        return amelok::read_wrdata(table_dir + "/" + name + ".data");
    } catch (const std::exception& error) {
        throw std::runtime_error(std::string(error.what()) + " (see " + table_dir + "/" + name + ".log)");
    }
}

// Device sweeps

struct Point {
    double vgs, gmid, idw, ft, gds;
};

const std::vector<double> gmid_targets = {5, 8, 10, 12, 15, 18, 20};
const std::vector<double> lengths = {0.13, 0.26, 0.52};

std::string device_deck(const std::string& type, double length)
{
    bool nmos = type == "nmos";
    std::string device = "@n.xm1.nsg13_lv_" + type;
    std::string vectors;
    for (const char* parameter : {"ids", "gm", "gds", "cgg", "cgsol", "cgdol"})
        vectors += " " + device + "[" + parameter + "]";

    std::ostringstream deck;
    deck << "* sg13_lv_" << type << " W 1 um L " << length << " um, VGS sweep at |VDS| 0.6 V\n"
         << ".lib cornerMOSlv.lib mos_tt\n"
         << ".temp 27\n"
         << "Vd d 0 " << (nmos ? "0.6" : "-0.6") << "\n"
         << "Vg g 0 0\n"
         << "XM1 d g 0 0 sg13_lv_" << type << " w=1u l=" << length << "u\n"
         << ".control\n"
         << "set wr_singlescale\n"
         << "set wr_vecnames\n"
         << "save" << vectors << "\n"
         // the sweep runs upwards for both, so the PMOS goes from -1.2 V to 0
         << (nmos ? "dc Vg 0 1.2 0.002\n" : "dc Vg -1.2 0 0.002\n")
         << "wrdata " << type << "_l" << length << ".data" << vectors << "\n"
         << ".endc\n"
         << ".end\n";
    return deck.str();
}

std::vector<Point> sweep(const std::string& type, double length)
{
    std::ostringstream name;
    name << type << "_l" << length;
    amelok::Waveform wave = simulate(name.str(), device_deck(type, length));

    std::string device = "@n.xm1.nsg13_lv_" + type;
    auto column = [&](const char* parameter) { return wave.column(device + "[" + parameter + "]"); };
    auto vg = wave.scale();
    auto ids = column("ids"), gm = column("gm"), gds = column("gds");
    auto cgg = column("cgg"), cgsol = column("cgsol"), cgdol = column("cgdol");

    // PSP's cgg leaves out the overlap capacitances, so they are added back
    // for fT. The sum gives the model's own fug.
    std::vector<Point> points;
    for (size_t k = 0; k < vg.size(); ++k) {
        double id = std::fabs(ids[k]);
        double cgate = cgg[k] + cgsol[k] + cgdol[k];
        if (id <= 0 || cgate <= 0)
            continue;
        points.push_back({std::fabs(vg[k]), std::fabs(gm[k]) / id, id * 1e6, std::fabs(gm[k]) / (2 * M_PI * cgate) * 1e-9,
                          std::fabs(gds[k]) * 1e6});
    }
    std::sort(points.begin(), points.end(), [](const Point& a, const Point& b) { return a.vgs < b.vgs; });
    if (points.size() < 2)
        throw std::runtime_error(name.str() + ": no operating points");
    return points;
}

// Walks down from the strongest inversion to the first point at the target,
// which keeps clear of the leakage-dominated end of the sweep
bool at_gmid(const std::vector<Point>& points, double target, Point& result)
{
    for (size_t k = points.size() - 1; k > 0; --k) {
        const Point &high = points[k], &low = points[k - 1];
        if (high.gmid <= target && low.gmid >= target) {
            double f = (target - high.gmid) / (low.gmid - high.gmid);
            auto mix = [f](double a, double b) { return a + f * (b - a); };
            result = {mix(high.vgs, low.vgs), target, mix(high.idw, low.idw), mix(high.ft, low.ft),
                      mix(high.gds, low.gds)};
            return true;
        }
    }
    return false;
}

std::string device_table(const std::string& type)
{
    std::ostringstream table;
    table << "# sg13_lv_" << type << ", W 1 um, |VDS| 0.6 V, tt, 27 C, against gm/ID (1/V)\n"
          << "# vgs |VGS| (V), idw ID/W (uA/um), ft gm/(2 pi Cgg) (GHz) with the overlaps in Cgg, gds/W (uS/um)\n";
    size_t found = 0;
    for (double length : lengths) {
        auto points = sweep(type, length);
        double peak = 0;
        for (const auto& point : points)
            peak = std::max(peak, point.gmid);
        for (double target : gmid_targets) {
            std::ostringstream tag;
            tag << type << " L" << format("%.2f", length) << " gmid" << target << ":";
            Point point;
            if (!at_gmid(points, target, point)) {
                table << tag.str() << " out of reach (peak gm/ID " << format("%.1f", peak) << ")\n";
                continue;
            }
            ++found;
            table << tag.str() << " vgs=" << format("%.3f", point.vgs) << " idw=" << format("%.4g", point.idw)
                  << " ft=" << format("%.3g", point.ft) << " gds=" << format("%.3g", point.gds) << "\n";
        }
    }
    if (found == 0)
        throw std::runtime_error(type + ": no gm/ID target reached");
    return table.str();
}

// Inverter delay

const std::vector<double> widths = {0.5, 1, 2, 4};
const std::vector<double> loads = {5, 10, 20, 50};

std::string inverter_deck(double width)
{
    std::ostringstream deck;
    deck << "* Inverter Wn " << width << " um Wp " << 2 * width
         << " um L 0.13 um, driven by its own size, four loads\n"
         << ".lib cornerMOSlv.lib mos_tt\n"
         << ".temp 27\n"
         << ".subckt inverter in out vdd vss\n"
         << "XMN out in vss vss sg13_lv_nmos w=" << width << "u l=0.13u\n"
         << "XMP out in vdd vdd sg13_lv_pmos w=" << 2 * width << "u l=0.13u\n"
         << ".ends\n"
         << "Vdd vdd 0 1.2\n"
         << "Vin in 0 PULSE(0 1.2 0.5n 20p 20p 0.98n 2n)\n";
    std::string vectors;
    for (double load : loads) {
        std::string suffix = format("%g", load);
        deck << "Xdriver" << suffix << " in a" << suffix << " vdd 0 inverter\n"
             << "Xdut" << suffix << " a" << suffix << " y" << suffix << " vdd 0 inverter\n"
             << "Cload" << suffix << " y" << suffix << " 0 " << load << "f\n";
        vectors += " v(a" + suffix + ") v(y" + suffix + ")";
    }
    deck << ".control\n"
         << "set wr_singlescale\n"
         << "set wr_vecnames\n"
         << "tran 0.5p 4.5n 0 0.5p\n"
         << "wrdata inverter_wn" << width << ".data" << vectors << "\n"
         << ".endc\n"
         << ".end\n";
    return deck.str();
}

// Mean delay from each input edge after the first period to the next output edge
double edge_delay(const std::vector<double>& input, const std::vector<double>& output)
{
    double sum = 0;
    size_t count = 0;
    for (double t : input) {
        if (t < 2e-9)
            continue;
        auto next = std::upper_bound(output.begin(), output.end(), t);
        if (next == output.end())
            continue;
        sum += *next - t;
        ++count;
    }
    if (count == 0)
        throw std::runtime_error("inverter: no output edge after an input edge");
    return sum / double(count);
}

std::string inverter_table()
{
    std::ostringstream table;
    table << "# Inverter of sg13_lv_nmos/pmos, L 0.13 um, Wp = 2 Wn, driven by the same size, tt, 1.2 V, 27 C\n"
          << "# tpd = (tplh + tphl)/2 (ps), 50 % to 50 %, against the load on the output (fF)\n";
    using amelok::Edge;
    for (double width : widths) {
        std::string name = "inverter_wn" + format("%g", width);
        amelok::Waveform wave = simulate(name, inverter_deck(width));
        const auto& time = wave.scale();
        for (double load : loads) {
            std::string suffix = format("%g", load);
            const auto& in = wave.column("v(a" + suffix + ")");
            const auto& out = wave.column("v(y" + suffix + ")");
            double tphl = edge_delay(amelok::crossings(time, in, 0.6, Edge::rising),
                                     amelok::crossings(time, out, 0.6, Edge::falling));
            double tplh = edge_delay(amelok::crossings(time, in, 0.6, Edge::falling),
                                     amelok::crossings(time, out, 0.6, Edge::rising));
            table << "inv Wn" << format("%g", width) << " C" << suffix << "f: tpd="
                  << format("%.1f", 0.5 * (tplh + tphl) * 1e12) << " tplh=" << format("%.1f", tplh * 1e12)
                  << " tphl=" << format("%.1f", tphl * 1e12) << "\n";
        }
    }
    return table.str();
}

}

int main(int argc, char** argv)
{
    if (argc > 2 || (argc == 2 && argv[1][0] == '-')) {
        std::cerr << "usage: amelok-tables [DIR]   (default build/tables)\n";
        return 2;
    }
    table_dir = argc == 2 ? argv[1] : "build/tables";

    try {
        if (std::system(("mkdir -p '" + table_dir + "'").c_str()) != 0)
            throw std::runtime_error("cannot create " + table_dir);
        setenv("PDK", "ihp-sg13g2", 1);
        write_spiceinit();

        for (const std::string type : {"nmos", "pmos"}) {
            std::string table = device_table(type);
            write_file(table_dir + "/" + type + ".txt", table);
            std::cout << table << "\n";
        }
        std::string table = inverter_table();
        write_file(table_dir + "/inverter.txt", table);
        std::cout << table;
    } catch (const std::exception& error) {
        std::cerr << "amelok-tables: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
