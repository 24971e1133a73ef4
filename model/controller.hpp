#pragma once

#include <deque>
#include <memory>

#include "loop.hpp"

namespace ilona {

// the Verilated ilona_ctrl, clocked by the loop's edges
class Controller {
public:
    Controller();
    ~Controller();

    void reset(bool asserted);

    // queued, one a reference cycle, driven after a falling edge so that it is steady at the next rise
    void write(int address, int value);
    bool writes_pending() const { return !writes_.empty() || driving_; }

    // returns the address that a rising reference edge wrote, or -1
    int clock(const ClockEdge& edge);

    Controls controls() const;
    bool lock() const;
    bool loss_of_lock() const;
    bool cal_fail() const;
    int band() const;

private:
    struct Model;
    std::unique_ptr<Model> model_;
    std::deque<std::pair<int, int>> writes_;
    bool driving_ = false;
    int driven_address_ = -1;
};

}  // namespace ilona
