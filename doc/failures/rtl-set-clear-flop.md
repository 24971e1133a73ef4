# Flop with asynchronous set and clear

loss_of_lock became one flop on tc that the reference domain sets when tc stops and clears on reset and on
disable. Written as one process with both asynchronous controls, `make synth` stopped in the slang front end with
"multiple asynchronous loads unsupported". The same flop written as an asynchronous load, one control with its value
from a second reference flop, passed the front end, but dfflibmap left it as a `$_ALDFF_PP_` cell. No ASAP7 cell
matches that cell without a dfflegalize step, which neither `make synth` nor the stock flow runs.

Fix: `ilona_flag` places the kit's DFFASRHQNx1_ASAP7_75t_R by hand under `SYNTHESIS`, which both syntheses define,
and holds a model with both controls for Verilator and Icarus. Verilator's lint then warned (SYNCASYNCNET) that the
stall flop in ilona_start drove the set and also its own synchronous logic, which held the flag's clear off while a
stall's set fell. The clear now follows en_bias one cycle late instead, and the stall flop drives the set alone.
