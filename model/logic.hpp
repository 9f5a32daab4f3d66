// The loop's view of the logic, and the stand-ins used where no RTL is needed
#pragma once

#include <cstdint>
#include <vector>

namespace amelok {

struct Sense {
    bool amp_ok = false;
    bool vc_hi = false;
    bool vc_lo = false;
};

struct Control {
    int band = 16;
    int tank = 7;
    int icp = 4;
    int thr = 0;
    bool pre = false;
    bool bias_en = true;
    bool out_en = true;
    bool locked = false;
    bool error = false;
};

enum class Clock { ref, div, tank };

class Logic {
public:
    virtual ~Logic() = default;
    virtual void clock(Clock clock, bool level, const Sense& sense) = 0;
    // The word the divider loads at its next rising edge
    virtual int modulus() const = 0;
    virtual Control control() const = 0;
};

// Bit-exact copy of rtl/mash.sv
class Mash {
public:
    Mash(int integer, std::uint32_t fraction, bool dither);
    void step();
    int p() const { return p_; }

private:
    int integer_;
    std::uint32_t fraction_;
    bool dither_;
    std::uint32_t acc1_ = 0, acc2_ = 0;
    bool carry1_ = false, carry1_last_ = false, carry2_ = false, carry2_last_ = false;
    int integer_delayed_[2] = {5, 5};
    std::uint16_t lfsr_ = 0xace1;
    int p_ = 5;
};

// Pump code by band from the charge pump document's table, which the logic's own table must match
int table_icp(int band);

// Fixed codes, loop closed, MASH on the divider
class FixedLogic : public Logic {
public:
    FixedLogic(const Control& control, int integer, std::uint32_t fraction, bool dither);
    void clock(Clock clock, bool level, const Sense& sense) override;
    int modulus() const override { return mash_.p(); }
    Control control() const override { return control_; }

private:
    Control control_;
    Mash mash_;
};

// Fixed codes and a given list of moduli, in the order the divider loads them
class ListLogic : public Logic {
public:
    ListLogic(const Control& control, std::vector<int> moduli);
    void clock(Clock clock, bool level, const Sense& sense) override;
    int modulus() const override;
    Control control() const override { return control_; }

private:
    Control control_;
    std::vector<int> moduli_;
    std::size_t next_ = 0;
};

}
