# Divided-domain reset in Verilator

The first run of the top-level testbench found band 0 and N = 0 on the outputs after reset with tc held still, where
band 8 and N = 24 belong, and the stand-in oscillator then ran at a period of zero. The tc-domain flops take their
asynchronous reset from a chain of flops that starts in the reference domain. Verilator starts every variable at
zero, so a reset held low from time zero gives that chain no falling edge, and the tc-domain flops keep zero until
tc first moves. Icarus sees an edge from the unknown initial value and resets them, as silicon would. Every Verilator
build of the controller now uses `--x-initial-edge`, and the controller description states it for the model's build
(section Simulation).
