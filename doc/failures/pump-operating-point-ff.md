# Operating points of the unit pump at ff

With the 96-unit pump two operating points failed at ff after dynamic gmin, true gmin and source stepping: the
pump bench's op with the pump disabled, whose transient operating point then ran past the bench's time-out, and the
loop bench's settling run with the detector's state nodes at their initial condition (singular matrix at the
detector's internal nodes). Both converged with a node shunt of 1 GΩ instead of 10 GΩ, and KLU converged the
settling run too.

The 1 GΩ shunt, set for every deck, then gave the preset run of the model and loop benches a false DC solution at
ss, with c1's top plate at 14 V, while the same deck with 10 GΩ gave 0.32 V. The shunt also shows in the disabled
pump's leakage (43 nA at tt against 7 nA), because the idle up units conduct from vcp into the shunts of their
source nodes. The change was taken back with the unit pump. A unit pump must converge at every corner with the
project's 10 GΩ, for example with a defined level on every idle unit node while disabled.

Fix: the pump bench's disabled operating point failed in the bias, not the pump. A deck of the disabled pump with
the landed bias converged at ff, and one of the landed pump with the bias of unit groups did not: with the core
off, the gates of its 48 nmos units sat at a node that only subthreshold currents defined, which at −40 °C is no
definition. The bias now holds vbr low while disabled (`Noffv`), and the disabled operating points converged at
every corner with the project's 10 GΩ (leakage 7.4, 69.6 and 4.2 nA at tt, ss and ff). The settling run at ff
converged with 10 GΩ and the same pump; the singular matrix of the earlier run was not seen again.
