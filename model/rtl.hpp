// The Verilated amelok_logic behind the loop's logic interface
#pragma once

#include <deque>
#include <memory>
#include <utility>
#include <vector>

#include "logic.hpp"

class Vamelok_logic;
class VerilatedContext;

namespace amelok {

// Register map of rtl/registers.sv
namespace reg {
constexpr int control = 0x00;
constexpr int ratio_int = 0x01;
constexpr int ratio_frac_low = 0x02;
constexpr int ratio_frac_high = 0x03;
constexpr int spread_step = 0x04;
constexpr int spread_half = 0x05;
constexpr int overrides = 0x06;
constexpr int status = 0x08;
constexpr int result = 0x09;
constexpr int loss_count = 0x0a;
constexpr int move_count = 0x0b;
constexpr int band_count = 0x0c;
constexpr int ring_window = 0x0e;
constexpr int manual_bit = 1 << 0;
constexpr int spread_bit = 1 << 1;
constexpr int dither_bit = 1 << 2;
constexpr int gate_bit = 1 << 3;
constexpr int out_en_bit = 1 << 4;
}

enum State { state_bias, state_band, state_close, state_lockwait, state_tank, state_locked, state_error, state_manual };
enum Cause { cause_none, cause_ring, cause_lock, cause_tank };

class RtlLogic : public Logic {
public:
    RtlLogic();
    ~RtlLogic() override;

    void reset(bool asserted);
    void clock(Clock clock, bool level, const Sense& sense) override;
    int modulus() const override;
    Control control() const override;

    // Writes go out one a rising reference edge, in order
    void write(int address, int data);
    bool writes_pending() const { return !writes_.empty(); }
    int read(int address);
    int state();

    // Moduli as the divider loaded them, while recording is set
    bool record_moduli = false;
    std::vector<int> loaded;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vamelok_logic> top_;
    std::deque<std::pair<int, int>> writes_;
};

}
