# Time step and the trip point

With a 100 ps time step the comparator's trip point moves by up to 0.3 mV from its value at 20 ps. The nominal trip points at codes 30 to 33 (typical, Vcm 0.15 V, half unit on outn) read 1.648, 0.486, -1.062 and -2.332 mV at 100 ps, 1.506, 0.271, -0.891 and -2.336 mV at 50 ps, and 1.565, 0.286, -0.891 and -2.126 mV at 20 ps. So even 50 ps leaves about 0.2 mV of numerical scatter on a single trip point. Tightening ngspice's trtol to 1 at 100 ps cost five times the CPU and did not help.

The benches therefore bound the step by what each figure needs:

| Run | Largest step | Why |
|---|---|---|
| residual trip search (calibration bench) | 20 ps | the residual row is 1.5 mV against a half step of 0.6 to 0.8 mV |
| calibration from reset (calibration bench) | 50 ps for 2 ns after each rising edge, 200 ps elsewhere | the votes near the final code; a 20 ps run of the whole search took over 10 CPU minutes (ci-time-extracted-core.md) |
| offset trip search, function bench | 100 ps | limits of 25 mV and decisions at 5 mV |
| supply bench (logic in transistors) | 500 ps | no decision near its trip point is judged |
