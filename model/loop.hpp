// Event-driven loop: reference, PFD and pump, filter, ring, divider, tank and its divider
#pragma once

#include <functional>
#include <limits>
#include <vector>

#include "blocks.hpp"
#include "logic.hpp"
#include "params.hpp"

namespace amelok {

constexpr double ref_hz = 100e6;
constexpr double ref_period_s = 1 / ref_hz;
constexpr double never = std::numeric_limits<double>::infinity();

// Series R with C1 from vctrl, C2 from vctrl, pump current into vctrl. Exact for a constant current.
struct Filter {
    double r = 0, c1 = 0, c2 = 0;
    double v_zero = 0, v_ctrl = 0;

    // vctrl and its time integral after s seconds of current i, without changing the state
    void look_ahead(double current, double s, double& v_ctrl_after, double& v_zero_after, double& integral) const;
    void advance(double current, double s);
};

class Loop {
public:
    // Parts::loop leaves out the tank, detector, window comparator, preset and bias start
    Loop(const Params& params, Logic& logic, double temp_c, Parts parts = Parts::all);

    // Set-up, before the first run
    double pump_sign = 1;
    double ring_scale = 1;                        // later changes take effect at the next table refresh
    double ref_start_s = 0;
    std::function<double(long)> ref_offset;        // extra delay of rising edge k
    double sample_period_s = 0;                   // ring phase samples, 0 for none
    double sample_start_s = 0;
    bool record_edges = false;

    void set_vctrl(double v);
    // Temperature as a function of time, the tables refreshed every step from now on
    void set_temperature(std::function<double(double)> temperature, double step_s);
    // New block tables at the present temperature, for cases that change a block in the middle of a run
    void set_params(const Params& params);
    void set_time(double t) { time_ = t; }
    void start_ring_now(double cycles_to_edge = 0); // ring running, divider edge due after that many cycles
    void run_until(double t_end);

    // State
    double time() const { return time_; }
    double vctrl() const { return filter_.v_ctrl; }
    double ring_phase() const { return ring_phase_; }
    double tank_phase() const { return tank_phase_; }
    void start_sampling(double period_s, double start_s);
    double ring_hz() const;
    bool ring_running() const { return ring_running_; }
    bool tank_following() const { return tank_locked_; }
    double tank_hz() const;
    const Blocks& blocks() const { return blocks_; }
    const Control& control() const { return control_; }
    double temp_c() const { return blocks_.temp_c; }
    long ref_count() const { return ref_index_; }

    // Records
    std::vector<double> ref_edges, div_edges;
    std::vector<double> ref_zero_v;               // filter zero node at each recorded reference edge
    std::vector<double> samples;

    // Called after the logic has seen each rising reference edge
    std::function<void(Loop&)> on_ref;

private:
    struct Span {
        double current;
        double v0, f0, kv;
    };
    Span span() const;
    double phase_after(const Span& span, double s) const;
    double time_of_phase(const Span& span, double target, double limit) const;
    void advance(const Span& span, double s);
    void update_tank();
    void refresh_blocks();

    std::function<double(double)> temperature_;
    double temp_step_s_ = 1e-6;
    void read_control();
    Sense sense() const;

    void ref_toggle();
    void div_toggle();
    void tank_toggle();

    const Params* params_;
    Logic& logic_;
    Blocks blocks_;
    Control control_;
    Filter filter_;

    double time_ = 0;
    double ring_phase_ = 0;
    bool ring_running_ = false;
    double bias_ready_ = never;

    bool ref_level_ = false;
    long ref_index_ = 0;
    double next_ref_ = 0;

    bool up_ = false, dn_ = false;
    double pfd_reset_ = never;

    bool div_level_ = false;
    double div_target_ = 0;
    double div_half_ = 0;

    double tank_phase_ = 0;
    bool tank_locked_ = false;
    double tank_offset_ = 0;
    double tank_free_run_hz_ = 0;
    bool tank_level_ = false;
    double tank_target_ = 0;

    double detector_mv_ = 0;
    double detector_time_ = 0;

    double next_temp_ = never;
    double next_sample_ = never;
    bool started_ = false;
};

}
