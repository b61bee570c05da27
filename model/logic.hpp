#pragma once

#include <cstdint>

namespace model {

struct LogicInputs {
    bool rst_n = false;
    bool late = false;
    bool window = false;
    bool lost = false;
    bool decision = false;
    int reg_addr = 0;
    int reg_wdata = 0;
    bool reg_write = false;
};

struct LogicOutputs {
    int reg_rdata = 0;
    bool en = false;
    bool arm = false;
    bool pfd_en = false;
    bool hold_fast = false;
    bool hold_slow = false;
    int band = 0;
    std::uint64_t codes = 0;
    bool apply = false;
    bool align = false;
    int select = 0;
    int mode = 0;
    bool detector_resetb = false;
    bool charge_selected = false;
    bool charge_mean = false;
    bool strobe = false;
    int range = 0;
    int offset = 0;
    bool locked = false;
    bool loss_of_lock = false;
    bool no_band = false;
    bool cal_done = false;
    bool cal_fail = false;

    // staged trim code of tap 1 to 8
    int code(int tap) const { return code_of(codes, tap); }

    static int code_of(std::uint64_t codes, int tap) { return static_cast<int>((codes >> (5 * (tap - 1))) & 31); }
};

// the sendclock_logic ports, so the loop can run on the RTL or on a fixed stand-in
class Logic {
public:
    virtual ~Logic() = default;

    // a clk_logic rise with the inputs as they stand
    virtual LogicOutputs clock(const LogicInputs& inputs) = 0;

    // an input change between clock edges (rst_n, lost)
    virtual LogicOutputs settle(const LogicInputs& inputs) = 0;
};

// static outputs, as in a loop started in lock
class FixedLogic : public Logic {
public:
    explicit FixedLogic(const LogicOutputs& outputs) : outputs_(outputs) {}

    LogicOutputs clock(const LogicInputs&) override { return outputs_; }
    LogicOutputs settle(const LogicInputs&) override { return outputs_; }

    LogicOutputs& outputs() { return outputs_; }

private:
    LogicOutputs outputs_;
};

inline std::uint64_t uniform_codes(int code)
{
    std::uint64_t codes = 0;
    for (int tap = 0; tap < 8; ++tap)
        codes |= static_cast<std::uint64_t>(code & 31) << (5 * tap);
    return codes;
}

}
