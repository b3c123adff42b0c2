#include "logic.hpp"

#include <string>

#include "Vmdll_logic.h"
#include "table.hpp"
#include "verilated.h"

namespace lanephase::model {

using lanephase::measure::Failure;

struct Logic::Verilated {
    VerilatedContext context;
    Vmdll_logic top{&context, "mdll_logic"};
};

int Logic::Outputs::code() const {
    int sum = 0;
    for (const int c : stage_code) sum += c;
    return sum;
}

Logic::Logic(const Presets& p) : v_(std::make_unique<Verilated>()) {
    if (p.coarse < 0 || p.coarse > 15) throw Failure("coarse preset outside 0..15");
    if (p.fine < 0 || p.fine > 508) throw Failure("fine preset outside 0..508");
    if (p.kisel < 0 || p.kisel > 3) throw Failure("kisel outside 0..3");
    if (p.lock_count < 0 || p.lock_count > 127) throw Failure("lock count outside 0..127");
    auto& t = v_->top;
    t.clk_div = 0;
    t.rst_n = 0;
    t.early = t.injected = t.late = 0;
    t.parked = 1;
    t.preset_coarse = static_cast<CData>(p.coarse);
    t.preset_fine = static_cast<SData>(p.fine);
    t.kisel = static_cast<CData>(p.kisel);
    t.lock_count = static_cast<CData>(p.lock_count);
    t.eval();
    // Power-up: the reset is a level in silicon, but Verilated flops start at 0 and act on
    // edges, and rst_sync_n starts low with no falling edge to reset what it drives. One
    // clk_div pulse with rst_n low takes every flop's reset branch.
    t.clk_div = 1;
    t.eval();
    t.clk_div = 0;
    t.eval();
}

Logic::~Logic() { v_->top.final(); }

void Logic::reset(bool asserted) {
    v_->top.rst_n = asserted ? 0 : 1;
    v_->top.eval();
}

Logic::Outputs Logic::rise(const Inputs& in) {
    auto& t = v_->top;
    t.early = in.early;
    t.injected = in.injected;
    t.late = in.late;
    t.parked = in.parked;
    t.eval();  // inputs settle before the edge
    t.clk_div = 1;
    t.eval();
    return outputs();
}

void Logic::fall() {
    v_->top.clk_div = 0;
    v_->top.eval();
}

Logic::Outputs Logic::outputs() const {
    const auto& t = v_->top;
    Outputs o;
    o.park = t.park;
    o.inj = t.inj;
    o.locked = t.locked;
    o.band = t.c & 0xF;
    if ((t.cb & 0xF) != (~t.c & 0xF)) throw Failure("logic: cb is not the complement of c");
    for (int i = 0; i < 4; ++i) {
        const unsigned binary = ~(t.fnb >> (4 * i)) & 0xFu;  // active low
        const unsigned ft = (t.ft >> (7 * i)) & 0x7Fu;
        const unsigned ftb = (t.ftb >> (7 * i)) & 0x7Fu;
        if (ftb != (~ft & 0x7Fu))
            throw Failure("logic: stage " + std::to_string(i) + " ftb is not the complement of ft");
        if ((ft & (ft + 1)) != 0)
            throw Failure("logic: stage " + std::to_string(i) + " ft is not a thermometer code");
        int units = 0;
        for (unsigned bits = ft; bits; bits >>= 1) units += 1;
        o.stage_code[i] = static_cast<int>(binary << 3) + units;
    }
    return o;
}

}  // namespace lanephase::model
