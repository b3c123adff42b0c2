// The Verilated mdll_logic, clocked by the model at each clk_div edge.
#pragma once

#include <array>
#include <memory>

namespace lanephase::model {

class Logic {
public:
    struct Presets {
        int coarse = 0;
        int fine = 0;
        int kisel = 2;
        int lock_count = 64;
    };
    struct Inputs {
        bool early = false;
        bool injected = false;
        bool late = false;
        bool parked = true;
    };
    // decoded pins: coarse band, stage codes from fnb (binary, active low) and ft (thermometer)
    struct Outputs {
        bool park = true;
        bool inj = false;
        bool locked = false;
        int band = 0;
        std::array<int, 4> stage_code{};
        int code() const;  // F at the line: sum_i floor((F + i) / 4) = F
    };

    explicit Logic(const Presets& presets);
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void reset(bool asserted);      // rst_n, asynchronous
    Outputs rise(const Inputs& in);  // clk_div rising
    void fall();                     // clk_div falling
    Outputs outputs() const;

private:
    struct Verilated;
    std::unique_ptr<Verilated> v_;
};

}  // namespace lanephase::model
