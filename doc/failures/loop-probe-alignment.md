# Probe run out of step with the transistor run at ss

At ss the reference edges of the transistor run landed about half a period from the divided edges, although they were placed on the second divided edge of the probe run. The probe held the pump enable with a tie cell while the main run drove it from a buffer, so the two decks had different operating points and the counters started from different states. Near half a period the pairing of edges is ambiguous, and every judged cycle read as pumping the wrong way. The probe now differs from the main run only in the time at which the pump turns on, and only cycles whose error is within a quarter period are judged for sign.
