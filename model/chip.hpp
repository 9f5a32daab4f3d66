// The Verilated logic closed around the event-driven loop, with a monitor of its outputs
#pragma once

#include "loop.hpp"
#include "rtl.hpp"

namespace amelok {

class Chip {
public:
    Chip(const Params& params, double temp_c);

    RtlLogic logic;
    Loop loop;

    void power_up(double reset_s = 100e-9);
    // Runs until the lock flag rises, ERROR or the timeout after reset release; true when locked
    bool run_to_lock(double timeout_s);
    void run_for(double duration_s) { loop.run_until(loop.time() + duration_s); }

    double release_s = 0;
    double first_lock_s = never;
    double locked_vctrl = 0;
    double error_s = never;

    // Counted while counting is set
    bool counting = false;
    int lock_falls = 0;
    int band_changes = 0;
    int tank_changes = 0;
    int max_tank_slip = 0;   // output cycles against three times the ring's, while locked
    void start_counting();

    // Prints every change of state, codes and flags to stderr
    bool trace = false;
    // Entries into each sequencer state, read from the status register at every reference edge
    bool watch_states = false;
    int state_entries[8] = {};

private:
    void watch(Loop& loop);
    Control last_;
    double slip_origin_ = 0;
    int last_state_ = -1;
};

}
