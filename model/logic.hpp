// The Verilated mdll_logic, clocked by the model at each clk_div edge and each reference edge.
#pragma once

#include <array>
#include <memory>

namespace lanephase::model {

class Logic {
public:
    // straps: the reset defaults of the registers
    struct Presets {
        int coarse = 0;
        int fine = 0;
        int kisel = 2;
        int lock_count = 64;
        bool start_preset = true;  // skip the calibration, track from the presets
    };
    struct Inputs {
        bool early = false;
        bool injected = false;
        bool late = false;
        bool parked = true;
    };
    // state_out
    enum State { park_state = 0, acq_coarse, acq_fine, track, locked_state, recount, hold };
    // decoded pins: coarse band, stage codes from fnb (binary, active low) and ft (thermometer);
    // the hop codes the same way
    struct Outputs {
        bool park = true;
        bool inj = false;
        bool locked = false;
        int band = 0;
        std::array<int, 4> stage_code{};
        int hop_mask = 0;  // bit m: output cycle m of a ring cycle runs on the hop codes
        int band_hop = 0;
        std::array<int, 4> stage_code_hop{};
        int state = park_state;  // state_out
        bool lock_lost = false;
        bool ref_lost = false;
        bool calibrated = false;
        bool cal_failed = false;
        int code() const;      // F at the line: sum_i floor((F + i) / 4) = F
        int code_hop() const;  // the same of the hop codes
    };
    struct HostRead {
        bool done = false;  // host_ack has answered the last toggle of host_req
        int rdata = 0;      // host_rdata, valid when done
    };

    explicit Logic(const Presets& presets);
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void reset(bool asserted);       // rst_n, asynchronous
    Outputs rise(const Inputs& in);  // clk_div rising
    void fall();                     // clk_div falling
    // one reference rising edge at ref_clk; it falls at once (only its rising edges clock)
    void ref_clk();
    Outputs outputs() const;

    // Host port, toggle handshake: sets addr, wdata and write, then toggles host_req. The access
    // is done when host_ack has followed, which takes clk_div edges: clock on and poll
    // host_read(). A request while the last is not done fails.
    void host_request(bool write, int addr, int wdata);
    HostRead host_read() const;

private:
    struct Verilated;
    std::unique_ptr<Verilated> v_;
    bool req_ = false;
};

}  // namespace lanephase::model
