# Time step and the trip point

With a 100 ps time step the comparator's trip point seemed to move by up to 0.3 mV from its value at 20 ps. The nominal trip points at codes 30 to 33 (typical, Vcm 0.15 V, half unit on outn) read 1.648, 0.486, -1.062 and -2.332 mV at 100 ps, 1.506, 0.271, -0.891 and -2.336 mV at 50 ps, and 1.565, 0.286, -0.891 and -2.126 mV at 20 ps. Tightening ngspice's trtol to 1 at 100 ps cost five times the CPU and did not help. These figures were taken with the SR latch at its metastable operating point, whose own resolution moved the decisions (sr-latch-start.md). With the SR latch started low, 20 ps and 100 ps give the same trip points to within 0.008 mV, so the trip searches went back to 100 ps.

The benches therefore bound the step by what each figure needs:

| Run | Largest step | Why |
|---|---|---|
| trip searches (offset, residual, the model's Vos, drift) | 100 ps | the same trip points as 20 ps once the SR latch starts low |
| calibration from reset (calibration and drift benches), function bench | 50 ps for 2 ns after each rising edge, 500 ps elsewhere | the votes near the final code; 500 ps against 200 ps moved the preamp's differential output before every edge of a calibration by at most 0.04 mV (slow_hot, Vcm 0.35 V, sample 2) and saved 12% |
| supply bench (logic in transistors) | 500 ps | no decision near its trip point is judged |
