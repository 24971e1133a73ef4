# Word-line buffers of the transistor loop run

The first transistor loop run drove a0 to b1 from the modulator's dac_bridge through kit BUFx2 cells, as the divider's real drivers would be kit cells. Its operating point failed, and with a stronger shunt the transient advanced 1.4 ns in five minutes of CPU, with time steps of a few femtoseconds. The same deck with each BUFx2 replaced by two inverters of own transistors of about the same strength ran 3 ns in 43 s. The loop decks use those buffers on the word lines and on the enables, and keep kit tie cells only for static levels.
