#include <memory>

#include "Vtestbench.h"
#include "verilated.h"

// Every testbench is built with --prefix Vtestbench and has the outputs
// failures and finished.
int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto top = std::make_unique<Vtestbench>(context.get());

    // The testbench drives its own clocks and stops scheduling events once it
    // has printed its summary, so an empty queue ends the run.
    while (!context->gotFinish()) {
        top->eval();
        if (top->finished || !top->eventsPending())
            break;
        context->time(top->nextTimeSlot());
    }
    top->final();

    if (!top->finished)
        return 2;
    return top->failures == 0 ? 0 : 1;
}
