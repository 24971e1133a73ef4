# Controller not reset at time zero in the model

The first cold start of the loop model stopped at once with a divider word of N = 0. Verilator triggers an
`always_ff @(... or negedge reset_n)` block only on an edge, and a reset that is low from time zero never falls, so
the divided-domain flops kept Verilator's initial zeros and ilona_divword offered A = 0 and B = 0 instead of the
reset ratio of 24. The model's build now verilates ilona_ctrl with `--x-initial-edge`, which counts the step from
unknown to the initial value as an edge, and the controller then starts from its reset values. The model also
refuses any divider word below 8, so a controller that comes up unreset stops the run with that message.
