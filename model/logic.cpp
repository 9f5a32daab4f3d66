#include "logic.hpp"

#include <stdexcept>
#include <string>

namespace amelok {

int table_icp(int band)
{
    if (band < 0 || band > 31)
        throw std::out_of_range("pump table: no band " + std::to_string(band));
    return band <= 13 ? 5 : 4;
}

Mash::Mash(int integer, std::uint32_t fraction, bool dither)
    : integer_(integer), fraction_(fraction & 0xffffffu), dither_(dither)
{
}

void Mash::step()
{
    // as rtl/mash.sv: stage two adds stage one's register, p follows the carries
    // by two cycles
    const std::uint32_t mask = 0xffffffu;
    std::uint32_t residue = dither_ ? acc1_ ^ ((std::uint32_t(lfsr_) & 0xfu) << 16) : acc1_;
    std::uint32_t sum1 = acc1_ + fraction_;
    std::uint32_t sum2 = acc2_ + residue;

    p_ = integer_delayed_[1] + int(carry1_last_) + int(carry2_) - int(carry2_last_);
    integer_delayed_[1] = integer_delayed_[0];
    integer_delayed_[0] = integer_;
    carry1_last_ = carry1_;
    carry2_last_ = carry2_;
    carry1_ = sum1 >> 24;
    carry2_ = sum2 >> 24;
    acc1_ = sum1 & mask;
    acc2_ = sum2 & mask;
    std::uint16_t feedback = ((lfsr_ >> 15) ^ (lfsr_ >> 13) ^ (lfsr_ >> 12) ^ (lfsr_ >> 10)) & 1u;
    lfsr_ = std::uint16_t((lfsr_ << 1) | feedback);
}

FixedLogic::FixedLogic(const Control& control, int integer, std::uint32_t fraction, bool dither)
    : control_(control), mash_(integer, fraction, dither)
{
}

void FixedLogic::clock(Clock clock, bool level, const Sense&)
{
    if (clock == Clock::div && level)
        mash_.step();
}

ListLogic::ListLogic(const Control& control, std::vector<int> moduli) : control_(control), moduli_(std::move(moduli))
{
}

void ListLogic::clock(Clock clock, bool level, const Sense&)
{
    if (clock == Clock::div && level)
        ++next_;
}

int ListLogic::modulus() const
{
    if (next_ >= moduli_.size())
        throw std::runtime_error("the divider ran past the end of the moduli list ("
                                 + std::to_string(moduli_.size()) + " entries)");
    return moduli_[next_];
}

}
