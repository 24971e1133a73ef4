#include "controller.hpp"

#include <stdexcept>
#include <string>

#include "Vilona_ctrl.h"
#include "verilated.h"

namespace ilona {

struct Controller::Model {
    VerilatedContext context;
    Vilona_ctrl top{&context};
};

Controller::Controller() : model_(std::make_unique<Model>()) {
    Vilona_ctrl& top = model_->top;
    top.ref_clk = 0;
    top.tc = 0;
    top.outside = 0;
    top.rst_n = 0;
    top.reg_we = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.eval();
}

Controller::~Controller() { model_->top.final(); }

void Controller::reset(bool asserted) {
    model_->top.rst_n = asserted ? 0 : 1;
    model_->top.eval();
}

void Controller::write(int address, int value) { writes_.emplace_back(address, value); }

int Controller::clock(const ClockEdge& edge) {
    Vilona_ctrl& top = model_->top;
    int written = -1;
    switch (edge.clock) {
    case Clock::reference_rise:
        top.ref_clk = 1;
        top.eval();
        if (driving_)
            written = driven_address_;
        break;
    case Clock::reference_fall:
        top.ref_clk = 0;
        top.eval();
        driving_ = !writes_.empty();
        top.reg_we = driving_;
        if (driving_) {
            driven_address_ = writes_.front().first;
            top.reg_addr = writes_.front().first;
            top.reg_wdata = writes_.front().second;
            writes_.pop_front();
        }
        top.eval();
        break;
    case Clock::divided_rise:
        top.outside = edge.outside;
        top.tc = 1;
        top.eval();
        break;
    case Clock::divided_fall:
        top.tc = 0;
        top.eval();
        break;
    }
    return written;
}

Controls Controller::controls() const {
    const Vilona_ctrl& top = model_->top;
    Controls controls;
    controls.en_bias = top.en_bias;
    controls.en_osc = top.en_osc;
    controls.en_cp = top.en_cp;
    controls.preset = top.preset;
    controls.hold = top.hold;

    // segment i is on for i at least the band, so the band is the count of low segments off
    int segments = top.seg & 0x7fff, band = 0;
    while (band < 15 && !(segments >> band & 1))
        ++band;
    if (segments != (0x7fff & ~((1 << band) - 1)))
        throw std::runtime_error("seg " + std::to_string(segments) + " is not a thermometer code");
    controls.band = band;
    controls.a = top.a;
    controls.b = top.b;
    return controls;
}

bool Controller::lock() const { return model_->top.lock; }
bool Controller::loss_of_lock() const { return model_->top.loss_of_lock; }
bool Controller::cal_fail() const { return model_->top.cal_fail; }
int Controller::band() const { return model_->top.band; }

}  // namespace ilona
