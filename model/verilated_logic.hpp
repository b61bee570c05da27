#pragma once

#include "logic.hpp"

#include <memory>

class Vsendclock_logic;
class VerilatedContext;

namespace model {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic();
    ~VerilatedLogic() override;

    LogicOutputs clock(const LogicInputs& inputs) override;
    LogicOutputs settle(const LogicInputs& inputs) override;

protected:
    Vsendclock_logic& top() { return *top_; }

private:
    void drive(const LogicInputs& inputs);
    LogicOutputs sample() const;

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vsendclock_logic> top_;
};

}
