#include "logic.hpp"

#include <string>

#include "Vmdll_logic.h"
#include "table.hpp"
#include "verilated.h"

namespace lanephase::model {

using lanephase::measure::Failure;

namespace {

// stage codes from fnb (binary, active low) and ft, ftb (thermometer and its complement)
template <typename Fnb, typename Ft>
std::array<int, 4> stage_codes(Fnb fnb, Ft ft_all, Ft ftb_all, const std::string& which) {
    std::array<int, 4> code{};
    for (int i = 0; i < 4; ++i) {
        const unsigned binary = ~(static_cast<unsigned>(fnb) >> (4 * i)) & 0xFu;
        const unsigned ft = (static_cast<unsigned>(ft_all) >> (7 * i)) & 0x7Fu;
        const unsigned ftb = (static_cast<unsigned>(ftb_all) >> (7 * i)) & 0x7Fu;
        if (ftb != (~ft & 0x7Fu))
            throw Failure("logic: stage " + std::to_string(i) + " " + which +
                          "ftb is not the complement of ft");
        if ((ft & (ft + 1)) != 0)
            throw Failure("logic: stage " + std::to_string(i) + " " + which +
                          "ft is not a thermometer code");
        int units = 0;
        for (unsigned bits = ft; bits; bits >>= 1) units += 1;
        code[i] = static_cast<int>(binary << 3) + units;
    }
    return code;
}

}  // namespace

struct Logic::Verilated {
    VerilatedContext context;
    Vmdll_logic top{&context, "mdll_logic"};
};

int Logic::Outputs::code() const {
    int sum = 0;
    for (const int c : stage_code) sum += c;
    return sum;
}

int Logic::Outputs::code_hop() const {
    int sum = 0;
    for (const int c : stage_code_hop) sum += c;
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
    t.start_preset = p.start_preset ? 1 : 0;
    t.ref_clk = 0;
    t.host_req = t.host_write = 0;
    t.host_addr = 0;
    t.host_wdata = 0;
    t.eval();
    // Power-up: the reset is a level in silicon, but Verilated flops start at 0 and act on
    // edges, and rst_sync_n starts low with no falling edge to reset what it drives. One
    // clk_div pulse and one ref_clk pulse with rst_n low take every flop's reset branch.
    t.clk_div = 1;
    t.eval();
    t.clk_div = 0;
    t.eval();
    ref_clk();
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

void Logic::ref_clk() {
    auto& t = v_->top;
    t.ref_clk = 1;
    t.eval();
    t.ref_clk = 0;
    t.eval();
}

void Logic::host_request(bool write, int addr, int wdata) {
    if (addr < 0 || addr > 7) throw Failure("host address outside 0..7");
    if (wdata < 0 || wdata > 0xFFFF) throw Failure("host data outside 0..65535");
    if (!host_read().done) throw Failure("host request while the last is not acknowledged");
    auto& t = v_->top;
    t.host_write = write ? 1 : 0;
    t.host_addr = static_cast<CData>(addr);
    t.host_wdata = static_cast<SData>(wdata);
    t.eval();  // address and data settle before the toggle
    req_ = !req_;
    t.host_req = req_ ? 1 : 0;
    t.eval();
}

Logic::HostRead Logic::host_read() const {
    const auto& t = v_->top;
    return {(t.host_ack != 0) == req_, t.host_rdata & 0xFFFF};
}

Logic::Outputs Logic::outputs() const {
    const auto& t = v_->top;
    Outputs o;
    o.park = t.park;
    o.inj = t.inj;
    o.locked = t.locked;
    o.band = t.c & 0xF;
    if ((t.cb & 0xF) != (~t.c & 0xF)) throw Failure("logic: cb is not the complement of c");
    o.stage_code = stage_codes(t.fnb, t.ft, t.ftb, "");
    o.hop_mask = t.hop_mask & 0xFF;
    o.band_hop = t.c_hop & 0xF;
    o.stage_code_hop = stage_codes(t.fnb_hop, t.ft_hop, t.ftb_hop, "hop ");
    o.state = t.state_out & 0xF;
    o.lock_lost = t.lock_lost;
    o.ref_lost = t.ref_lost;
    o.calibrated = t.calibrated;
    o.cal_failed = t.cal_failed;
    return o;
}

}  // namespace lanephase::model
