# Sequencer output delay

The first divider run applied the short clock-to-output delay in both passes of the sequence. The sequencer assigned one register with 50 ps in one branch and 900 ps in the other, and the Verilated model used one delay for both. Each delay now has its own register, and the output is selected between them, so the word changes 84 ps after tc in the first pass and 935 ps after it in the second (measured at half swing on the counter inputs).
