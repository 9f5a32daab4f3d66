// Loop, frequency and band measurements on edge lists and tables
#pragma once

#include <string>
#include <vector>

namespace amelok {

struct LockResult {
    std::vector<double> ref_edges;
    std::vector<double> errors;       // t_div - t_ref, one a reference edge
    std::vector<double> running_mean; // mean of up to mean_length errors ending here
    double worst_mean = 0;            // signed, largest magnitude within the last cycles
    double last_mean = 0;
};

LockResult lock_error(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                      size_t last, size_t mean_length);

// Clock edges in each divider period [div_k, div_k+1): the divider's modulus
// when its output rises within one clock period of the clock edge that makes it
std::vector<int> divider_counts(const std::vector<double>& clock_edges, const std::vector<double>& div_edges);

// Two runs' per-cycle PFD errors after the same step, paired cycle by cycle from each
// run's first row after its start time: the running means of up to mean_length errors,
// and their largest difference
struct ErrorTable {
    std::vector<double> time, error;  // one row a reference edge, error in ps
    std::vector<double> zero;         // filter zero node at each row (V), empty when not written
};

struct CompareResult {
    size_t cycles = 0;          // rows both runs have
    double worst_difference = 0; // largest |mean_a - mean_b|, ps
    size_t worst_cycle = 0;      // its row, counted from the first pair
};

ErrorTable read_error_table(const std::string& path);
CompareResult compare_means(const ErrorTable& a, double from_a, const ErrorTable& b, double from_b,
                            size_t mean_length);

// The same pairing on the zero node, each run taken from its own first paired row. The
// difference is a share of the first run's change from its first to its last paired row.
struct TrajectoryResult {
    size_t cycles = 0;
    double worst_difference = 0; // V
    double own_change = 0;       // first run, V
    double other_change = 0;     // second run over the same rows, V
    size_t worst_cycle = 0;
};

TrajectoryResult compare_trajectories(const ErrorTable& a, double from_a, const ErrorTable& b, double from_b);

// Net charge of a current in each reference cycle, from half-way after the previous
// reference edge to half-way before the next (the first cycle from the record's start),
// beside that cycle's error (t_div - t_ref). A cycle whose error exceeds min_error in size
// is checked: its charge must have the error's sign. The last cycle, whose window the
// record does not hold, is left out.
struct CycleCharge {
    double time = 0, error = 0, charge = 0;
};

struct ChargeResult {
    std::vector<CycleCharge> cycles;
    size_t checked = 0, misses = 0;
};

ChargeResult cycle_charges(const std::vector<double>& time, const std::vector<double>& current,
                           const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                           double min_error);

// The same cycles with the charge taken from capacitor voltages: the sum of C times each
// node's change over the cycle's window
struct Capacitor {
    std::vector<double> voltage;
    double farads = 0;
};

ChargeResult capacitor_charges(const std::vector<double>& time, const std::vector<Capacitor>& nodes,
                               const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                               double min_error);

// Mean error of the first cycles rows after from
double start_mean(const ErrorTable& table, double from, size_t cycles);

// Values of 'name = value' lines for the keys, in their order. Every key must appear exactly
// once with a finite number; lines of any other form or name are passed over.
std::vector<double> read_figures(const std::string& path, const std::vector<std::string>& keys);

// A non-negative integer of up to nine digits, and a file of them, one a line
bool parse_word(const std::string& text, int& value);
std::vector<int> read_words(const std::string& path);

// Smallest k for which words[i] == cycle[(k + i) mod length] over all words, or -1
int rotation_offset(const std::vector<int>& words, const std::vector<int>& cycle);

// (count - 1) / (last - first) over the edges inside [from, to]
double edge_frequency(const std::vector<double>& edges, double from, double to);

struct Band {
    int code = 0;
    double low = 0, high = 0;
    double centre() const { return 0.5 * (low + high); }
};

struct RangeResult {
    std::vector<Band> bands;  // fastest first
    bool found = false;
    size_t run_first = 0, run_last = 0;  // indices into bands
    double fmin = 0, fmax = 0;
    double overlap_pct = 0;
};

std::vector<Band> read_bands(const std::string& path);
RangeResult band_range(std::vector<Band> bands, double target);

}
