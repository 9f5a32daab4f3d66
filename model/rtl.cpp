#include "rtl.hpp"

#include "Vamelok_logic.h"
#include "verilated.h"

namespace amelok {

RtlLogic::RtlLogic() : context_(new VerilatedContext), top_(new Vamelok_logic(context_.get(), "amelok_logic"))
{
    top_->ref_clk = 0;
    top_->ckdiv = 0;
    top_->cktank = 0;
    top_->rst_n = 1;
    top_->reg_we = 0;
    top_->eval();

    // Verilator starts every flop at 0, so a reset synchroniser's output would never fall and the flops behind it
    // would miss their reset. Clocking each domain out of reset first gives them that edge.
    for (int i = 0; i < 3; ++i)
        for (auto* clock : {&top_->ref_clk, &top_->ckdiv, &top_->cktank}) {
            *clock = 1;
            top_->eval();
            *clock = 0;
            top_->eval();
        }
}

RtlLogic::~RtlLogic()
{
    top_->final();
}

void RtlLogic::reset(bool asserted)
{
    top_->rst_n = asserted ? 0 : 1;
    top_->eval();
}

void RtlLogic::clock(Clock clock, bool level, const Sense& sense)
{
    top_->amp_ok = sense.amp_ok;
    top_->vc_hi = sense.vc_hi;
    top_->vc_lo = sense.vc_lo;
    switch (clock) {
    case Clock::ref:
        // A write is presented at the falling edge and taken at the next rising one, because the register block's
        // clock gate latches its enable while REF is low
        if (level) {
            top_->ref_clk = 1;
            top_->eval();
            top_->reg_we = 0;
        } else {
            if (!writes_.empty()) {
                top_->reg_addr = writes_.front().first;
                top_->reg_wdata = writes_.front().second;
                top_->reg_we = 1;
                writes_.pop_front();
            }
            top_->ref_clk = 0;
            top_->eval();
        }
        break;
    case Clock::div:
        if (level && record_moduli)
            loaded.push_back(top_->p);
        top_->ckdiv = level;
        top_->eval();
        break;
    case Clock::tank:
        top_->cktank = level;
        top_->eval();
        break;
    }
}

int RtlLogic::modulus() const
{
    return top_->p;
}

Control RtlLogic::control() const
{
    Control result;
    result.band = top_->band;
    result.tank = top_->tank;
    result.icp = top_->icp;
    result.thr = top_->thr;
    result.pre = top_->pre;
    result.bias_en = top_->bias_en;
    result.out_en = top_->out_en;
    result.locked = top_->locked;
    result.error = top_->error;
    return result;
}

void RtlLogic::write(int address, int data)
{
    writes_.emplace_back(address, data);
}

// Read data is combinational from the address
int RtlLogic::read(int address)
{
    int held = top_->reg_addr;
    top_->reg_addr = address;
    top_->eval();
    int data = top_->reg_rdata;
    top_->reg_addr = held;
    top_->eval();
    return data;
}

int RtlLogic::state()
{
    return read(reg::status) & 7;
}

}
