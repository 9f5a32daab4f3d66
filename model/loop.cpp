#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace amelok {

void Filter::look_ahead(double current, double s, double& v_ctrl_after, double& v_zero_after, double& integral) const
{
    double total = c1 + c2;
    double tau = r * c1 * c2 / total;
    double charge = c1 * v_zero + c2 * v_ctrl;
    double d0 = v_ctrl - v_zero;
    double d_final = current * r * c1 / total;
    double decay = std::exp(-s / tau);
    double d = d_final + (d0 - d_final) * decay;
    v_ctrl_after = (charge + current * s + c1 * d) / total;
    v_zero_after = (charge + current * s - c2 * d) / total;
    integral = (charge * s + 0.5 * current * s * s + c1 * (d_final * s - (d0 - d_final) * tau * std::expm1(-s / tau)))
        / total;
}

void Filter::advance(double current, double s)
{
    double integral;
    look_ahead(current, s, v_ctrl, v_zero, integral);
}

Loop::Loop(const Params& params, Logic& logic, double temp_c, Parts parts)
    : params_(&params), logic_(logic), blocks_(params, temp_c, parts)
{
    filter_.r = blocks_.r_ohm;
    filter_.c1 = blocks_.c1_f;
    filter_.c2 = blocks_.c2_f;
    if (blocks_.parts == Parts::all)
        set_vctrl(blocks_.vpre_v);
}

void Loop::set_vctrl(double v)
{
    filter_.v_ctrl = v;
    filter_.v_zero = v;
}

void Loop::start_ring_now(double cycles_to_edge)
{
    ring_running_ = true;
    bias_ready_ = never;
    div_level_ = false;
    div_target_ = ring_phase_ + cycles_to_edge;
    tank_phase_ = 0;
    tank_target_ = 8;
}

void Loop::start_sampling(double period_s, double start_s)
{
    sample_period_s = period_s;
    sample_start_s = start_s;
    next_sample_ = start_s;
    samples.clear();
}

double Loop::ring_hz() const
{
    return ring_running_ ? blocks_.ring_hz(filter_.v_ctrl, control_.band) : 0;
}

double Loop::tank_hz() const
{
    if (!ring_running_)
        return 0;
    return tank_locked_ ? 3 * ring_hz() : tank_free_run_hz_;
}

void Loop::set_params(const Params& params)
{
    params_ = &params;
    double temp_c = blocks_.temp_c;
    blocks_ = Blocks(params, temp_c, blocks_.parts);
    blocks_.ring_scale = ring_scale;
}

void Loop::set_temperature(std::function<double(double)> temperature, double step_s)
{
    temperature_ = std::move(temperature);
    temp_step_s_ = step_s;
    next_temp_ = time_;
}

void Loop::refresh_blocks()
{
    blocks_ = Blocks(*params_, temperature_(time_), blocks_.parts);
    blocks_.ring_scale = ring_scale;
    filter_.r = blocks_.r_ohm;
    filter_.c1 = blocks_.c1_f;
    filter_.c2 = blocks_.c2_f;
}

Loop::Span Loop::span() const
{
    Span result{0, filter_.v_ctrl, 0, 0};
    if (ring_running_) {
        result.f0 = blocks_.ring_hz(result.v0, control_.band);
        result.kv = blocks_.kv(result.v0, control_.band);
    }
    if (!control_.pre && (up_ || dn_)) {
        double up = blocks_.icp_up(result.v0, control_.icp);
        double down = up * (1 + blocks_.mismatch.at(result.v0));
        result.current = pump_sign * ((up_ ? up : 0) - (dn_ ? down : 0));
    }
    return result;
}

// The ring frequency is linear in vctrl over a span, and vctrl follows the filter exactly
double Loop::phase_after(const Span& span, double s) const
{
    if (control_.pre)
        return span.f0 * s;
    double v_ctrl, v_zero, integral;
    filter_.look_ahead(span.current, s, v_ctrl, v_zero, integral);
    return span.f0 * s + span.kv * (integral - span.v0 * s);
}

double Loop::time_of_phase(const Span& span, double target, double limit) const
{
    double need = target - ring_phase_;
    if (need <= 0)
        return time_;
    double room = limit - time_;
    if (!(span.f0 > 0) || phase_after(span, room) < need)
        return never;

    double low = 0, high = room;
    double s = std::min(need / span.f0, room);
    for (int i = 0; i < 40; ++i) {
        double error = phase_after(span, s) - need;
        (error < 0 ? low : high) = s;
        double rate = span.f0;
        if (!control_.pre) {
            double v_ctrl, v_zero, integral;
            filter_.look_ahead(span.current, s, v_ctrl, v_zero, integral);
            rate += span.kv * (v_ctrl - span.v0);
        }
        double next = rate > 0 ? s - error / rate : 0.5 * (low + high);
        if (next <= low || next >= high)
            next = 0.5 * (low + high);
        if (std::fabs(next - s) < 1e-19 || high - low < 1e-19) {
            s = next;
            break;
        }
        s = next;
    }
    return time_ + s;
}

void Loop::advance(const Span& span, double s)
{
    if (s <= 0)
        return;
    if (control_.pre) {
        set_vctrl(blocks_.vpre_v);
        ring_phase_ += span.f0 * s;
    } else {
        double v_ctrl, v_zero, integral;
        filter_.look_ahead(span.current, s, v_ctrl, v_zero, integral);
        ring_phase_ += span.f0 * s + span.kv * (integral - span.v0 * s);
        // The pump cannot take vctrl past its rails
        filter_.v_ctrl = std::clamp(v_ctrl, 0.0, blocks_.vdd_v);
        filter_.v_zero = std::clamp(v_zero, 0.0, blocks_.vdd_v);
    }
    if (ring_running_)
        tank_phase_ = tank_locked_ ? 3 * ring_phase_ + tank_offset_ : tank_phase_ + tank_free_run_hz_ * s;
    time_ += s;
}

// Adler: inside the lock range the tank follows three times the ring, outside it beats at a pulled mean frequency
void Loop::update_tank()
{
    if (!ring_running_ || blocks_.parts == Parts::loop) {
        tank_locked_ = false;
        tank_free_run_hz_ = 0;
        return;
    }
    double injected = 3 * blocks_.ring_hz(filter_.v_ctrl, control_.band);
    double detune = blocks_.tank_free_hz.at(control_.tank) - injected;
    double half_range = blocks_.tank_lock_frac * injected;
    bool locked = std::fabs(detune) <= half_range;
    if (locked && !tank_locked_)
        tank_offset_ = tank_phase_ - 3 * ring_phase_;
    tank_locked_ = locked;
    if (!locked)
        tank_free_run_hz_ = injected + std::copysign(std::sqrt(detune * detune - half_range * half_range), detune);
}

Sense Loop::sense() const
{
    // Without the comparator and detector the lines stay low. Only the step run leaves them
    // out, and its fixed-code logic never reads them.
    Sense result;
    if (blocks_.parts == Parts::loop)
        return result;
    result.vc_hi = filter_.v_ctrl > blocks_.vcmon_hi_v;
    result.vc_lo = filter_.v_ctrl < blocks_.vcmon_lo_v;
    result.amp_ok = detector_mv_ >= blocks_.thr_mv.at(control_.thr);
    return result;
}

void Loop::read_control()
{
    control_ = logic_.control();
    if (control_.band < 0 || control_.band > 31 || control_.tank < 0 || control_.tank > 15 || control_.icp < 0
        || control_.icp > 7 || control_.thr < 0 || control_.thr > 15)
        throw std::runtime_error("the logic drives a code out of range");
    if (blocks_.parts == Parts::loop && (control_.pre || !control_.bias_en || !ring_running_))
        throw std::runtime_error("a loop of the loop-only blocks has no preset voltage or bias start, so it must run "
                                 "with the ring started and the preset off");
    if (!control_.bias_en) {
        ring_running_ = false;
        bias_ready_ = never;
    } else if (!ring_running_ && bias_ready_ == never) {
        bias_ready_ = time_ + blocks_.bias_start_s;
    }
    if (control_.pre)
        set_vctrl(blocks_.vpre_v);
}

void Loop::ref_toggle()
{
    ref_level_ = !ref_level_;
    if (ref_level_) {
        if (record_edges) {
            ref_edges.push_back(time_);
            ref_zero_v.push_back(filter_.v_zero);
        }
        if (pfd_reset_ == never) {
            up_ = true;
            if (dn_)
                pfd_reset_ = time_ + blocks_.overlap_s;
        }

        // Peak detector averages over about 50 ns, read by a clocked comparator
        if (blocks_.parts == Parts::all) {
            double reading = 0;
            if (ring_running_)
                reading = blocks_.tank_swing_mv.at(control_.tank) * (tank_locked_ ? 1.0 : blocks_.beat_factor);
            detector_mv_ += (reading - detector_mv_) * -std::expm1(-(time_ - detector_time_) / 50e-9);
            detector_time_ = time_;
        }

        logic_.clock(Clock::ref, true, sense());
        read_control();
        next_ref_ = time_ + 0.5 * ref_period_s;
        ++ref_index_;
        if (on_ref)
            on_ref(*this);
    } else {
        logic_.clock(Clock::ref, false, sense());
        read_control();
        next_ref_ = ref_start_s + double(ref_index_) * ref_period_s + (ref_offset ? ref_offset(ref_index_) : 0.0);
        next_ref_ = std::max(next_ref_, time_);
    }
}

void Loop::div_toggle()
{
    div_level_ = !div_level_;
    if (div_level_) {
        int modulus = logic_.modulus();
        if (modulus < 2)
            throw std::runtime_error("the logic asks the divider for modulus " + std::to_string(modulus));
        if (record_edges)
            div_edges.push_back(time_);
        if (pfd_reset_ == never) {
            dn_ = true;
            if (up_)
                pfd_reset_ = time_ + blocks_.overlap_s;
        }
        double rise = div_target_;
        div_half_ = rise + double(modulus);
        div_target_ = rise + 0.5 * double(modulus);
        logic_.clock(Clock::div, true, sense());
    } else {
        div_target_ = div_half_;
        logic_.clock(Clock::div, false, sense());
    }
    read_control();
}

void Loop::tank_toggle()
{
    tank_level_ = !tank_level_;
    tank_target_ += 8;
    logic_.clock(Clock::tank, tank_level_, sense());
    read_control();
}

void Loop::run_until(double t_end)
{
    if (!started_) {
        started_ = true;
        next_ref_ = ref_start_s + (ref_offset ? ref_offset(0) : 0.0);
        detector_time_ = time_;
        next_sample_ = sample_period_s > 0 ? sample_start_s : never;
        blocks_.ring_scale = ring_scale;
        read_control();
        update_tank();
    }

    while (true) {
        Span now = span();
        double limit = std::min({next_ref_, pfd_reset_, bias_ready_, next_temp_, next_sample_, t_end});
        double t_div = never, t_tank = never;
        if (ring_running_) {
            t_div = time_of_phase(now, div_target_, limit);
            double tank_ring_target = tank_locked_ ? (tank_target_ - tank_offset_) / 3 : never;
            if (tank_locked_)
                t_tank = time_of_phase(now, tank_ring_target, std::min(limit, t_div));
            else if (tank_free_run_hz_ > 0)
                t_tank = time_ + std::max(0.0, (tank_target_ - tank_phase_) / tank_free_run_hz_);
        }
        double t_next = std::min({limit, t_div, t_tank});
        advance(now, t_next - time_);

        if (t_div <= t_next)
            div_toggle();
        else if (t_tank <= t_next)
            tank_toggle();
        else if (pfd_reset_ <= t_next) {
            up_ = dn_ = false;
            pfd_reset_ = never;
        } else if (next_ref_ <= t_next)
            ref_toggle();
        else if (bias_ready_ <= t_next) {
            ring_running_ = true;
            bias_ready_ = never;
            div_level_ = false;
            div_target_ = ring_phase_ + logic_.modulus();
            tank_phase_ = 0;
            tank_target_ = 8;
        } else if (next_temp_ <= t_next) {
            refresh_blocks();
            next_temp_ += temp_step_s_;
        } else if (next_sample_ <= t_next) {
            samples.push_back(ring_phase_);
            next_sample_ += sample_period_s;
        } else
            break;
        update_tank();
    }
}

}
