# Lock raised 1.6 % off frequency

Lock rose after four consecutive windows of 63 to 65 counts, a tolerance of ±1.6 % a window. With the band held and
vctrl at a rail, a loop 0.5 to 1.6 % beyond its band's reach counted 63 or 64 often enough to raise lock before the
sum kept while locked tripped. With the RTL of revision 6fc7ebd the logic bench's case override_near_reach raised
lock in all 8 of its overrides, at 0.5, 0.8, 1.1 and 1.6 % beyond band 15 and below band 0.

Fix: lock rises when eight consecutive windows each count 63 to 65 and together count 512 ± 1. The sum over shared
boundaries carries the synchroniser's one count only once, so the tolerance is one count in 512 (±0.2 %) and a loop
more than 0.39 % off can't raise lock. On revision 322014e no override raised lock. Every lock takes 1.02 µs longer,
and the model's worst lock time at tt went from 4.588 to 5.868 µs.
