# Phase step at a spread stop

A commit that stops the spread (spread bit cleared or depth 0) on a word with FRAC 0 sent the modulator into integer
mode at once, with its accumulators and its three carry registers cleared. The integer delay still carried the
integer parts of the last spread words, so N ran at those integers without their carries for several cycles, and
the flag for fractional mode changed two cycles before the word it belonged to. With the RTL of revision 6fc7ebd the
logic bench measured phase steps of −1.148 VCO cycles at 24.0 and −2.457 at 20.0 (the sum of N less the word asked,
from lock to 2 µs after the stop).

Fix: the fractional flag passes two registers beside the spread's subtraction, and ilona_mash3 leaving fractional
mode clears its accumulators but lets its carry registers run out through the output. The first stage's residue is
rounded to a whole VCO cycle on the way out. On revision 322014e the worst step over four stops was +0.253 VCO
cycles at 24.0 and −0.165 at 20.0, and half a cycle is the bound.
