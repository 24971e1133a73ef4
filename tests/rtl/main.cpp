#include <memory>

#include "Vmash_tb.h"
#include "verilated.h"

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto top = std::make_unique<Vmash_tb>(context.get());

    // The testbench drives its own clock and stops scheduling events once it
    // has printed its summary, so an empty queue ends the run.
    while (!context->gotFinish()) {
        top->eval();
        if (!top->eventsPending())
            break;
        context->time(top->nextTimeSlot());
    }
    top->final();

    if (!top->finished)
        return 2;
    return top->failures == 0 ? 0 : 1;
}
