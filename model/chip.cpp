#include "chip.hpp"

#include <cmath>
#include <cstdio>

namespace amelok {

Chip::Chip(const Params& params, double temp_c) : loop(params, logic, temp_c)
{
    loop.on_ref = [this](Loop& l) { watch(l); };
}

void Chip::power_up(double reset_s)
{
    logic.reset(true);
    loop.run_until(reset_s);
    release_s = loop.time();
    logic.reset(false);
    last_ = logic.control();
}

bool Chip::run_to_lock(double timeout_s)
{
    double stop = release_s + timeout_s;
    while (loop.time() < stop && first_lock_s == never && error_s == never)
        loop.run_until(std::min(stop, loop.time() + 1e-6));
    return first_lock_s != never;
}

void Chip::start_counting()
{
    counting = true;
    lock_falls = band_changes = tank_changes = 0;
    max_tank_slip = 0;
    slip_origin_ = loop.tank_phase() - 3 * loop.ring_phase();
}

void Chip::watch(Loop& l)
{
    const Control& now = l.control();
    if (now.locked && first_lock_s == never) {
        first_lock_s = l.time();
        locked_vctrl = l.vctrl();
    }
    if (now.error && error_s == never)
        error_s = l.time();
    if (counting) {
        if (last_.locked && !now.locked)
            ++lock_falls;
        if (now.band != last_.band)
            ++band_changes;
        if (now.tank != last_.tank)
            ++tank_changes;
        double slip = l.tank_phase() - 3 * l.ring_phase() - slip_origin_;
        max_tank_slip = std::max(max_tank_slip, int(std::fabs(std::round(slip))));
    }
    if (watch_states || trace) {
        int state = logic.state();
        if (watch_states && state != last_state_)
            ++state_entries[state];
        if (trace && (state != last_state_ || now.band != last_.band || now.tank != last_.tank
                      || now.locked != last_.locked || now.error != last_.error))
            std::fprintf(stderr, "%10.3f us  state %d  band %2d  tank %2d  icp %d  locked %d  error %d  vctrl %.3f V\n",
                         (l.time() - release_s) * 1e6, state, now.band, now.tank, now.icp, int(now.locked),
                         int(now.error), l.vctrl());
        last_state_ = state;
    }
    last_ = now;
}

}
