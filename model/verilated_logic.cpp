#include "verilated_logic.hpp"

#include "Vsendclock_logic.h"
#include "verilated.h"

namespace model {

VerilatedLogic::VerilatedLogic()
    : context_(std::make_unique<VerilatedContext>()),
      top_(std::make_unique<Vsendclock_logic>(context_.get()))
{
    // Verilator starts every flop at zero and sees no reset edge, so one clock in reset sets the reset values
    top_->clk_logic = 0;
    top_->rst_n = 0;
    top_->eval();
    top_->clk_logic = 1;
    top_->eval();
    top_->clk_logic = 0;
    top_->eval();
}

VerilatedLogic::~VerilatedLogic()
{
    top_->final();
}

void VerilatedLogic::drive(const LogicInputs& inputs)
{
    top_->rst_n = inputs.rst_n;
    top_->late = inputs.late;
    top_->window = inputs.window;
    top_->lost = inputs.lost;
    top_->decision = inputs.decision;
    top_->reg_addr = inputs.reg_addr & 15;
    top_->reg_wdata = inputs.reg_wdata & 255;
    top_->reg_write = inputs.reg_write;
}

LogicOutputs VerilatedLogic::sample() const
{
    LogicOutputs outputs;
    outputs.reg_rdata = top_->reg_rdata;
    outputs.en = top_->en;
    outputs.arm = top_->arm;
    outputs.pfd_en = top_->pfd_en;
    outputs.hold_fast = top_->hold_fast;
    outputs.hold_slow = top_->hold_slow;
    outputs.band = top_->band;
    outputs.codes = top_->codes;
    outputs.apply = top_->apply;
    outputs.align = top_->align;
    outputs.select = top_->select;
    outputs.mode = top_->mode;
    outputs.detector_resetb = top_->detector_resetb;
    outputs.charge_selected = top_->charge_selected;
    outputs.charge_mean = top_->charge_mean;
    outputs.strobe = top_->strobe;
    outputs.range = top_->range;
    outputs.offset = top_->offset;
    outputs.locked = top_->locked;
    outputs.loss_of_lock = top_->loss_of_lock;
    outputs.no_band = top_->no_band;
    outputs.cal_done = top_->cal_done;
    outputs.cal_fail = top_->cal_fail;
    return outputs;
}

LogicOutputs VerilatedLogic::clock(const LogicInputs& inputs)
{
    drive(inputs);
    top_->clk_logic = 0;
    top_->eval();
    top_->clk_logic = 1;
    top_->eval();
    return sample();
}

LogicOutputs VerilatedLogic::settle(const LogicInputs& inputs)
{
    drive(inputs);
    top_->eval();
    return sample();
}

}
