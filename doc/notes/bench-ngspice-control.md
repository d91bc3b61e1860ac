# ngspice control traps met in the benches

- A DC sweep takes a source, not a .param, so the trim bench failed with "vid is not in the circuit". The swept benches now drive the inputs from one differential source Vvid through two E sources around Vcm.
- meas results live in the plot of their analysis and are gone once the next analysis starts, so arithmetic on them after a reset failed. The benches keep each result in a control variable (set NAME = "$&vector") or print it at once.
- `meas ... val={vdd/2}` is not evaluated in a control block. The delay deck takes the threshold from v(vdd) first.
- A deck's own `.param vcm` must come before the tool's, which it appends at the end, so the decks give 0.25 V as a default for rows that name no common mode.
- The supply bench with the logic as standard cells in transistors ran past 13 CPU minutes for a whole calibration and decision sequence at a 100 ps step. It now averages the first 20 cycles of a search from reset, where the logic toggles most, at a step of up to 500 ps (about 3 minutes).
- `reset` re-reads the whole circuit and draws its operating point again. On the extracted core it cost about 1.6 s, more than a 201-point DC sweep, and the searches called it at every step. They now set the input and trim sources with `alter` (`alter vvid = 0.001`, `alter vtrim3 dc = 1.2`), which needs no reset and keeps the mismatch sample.
- A vector made by `let` lives in the plot of the last analysis, so a constant made before an analysis is gone after it. The recovery deck keeps the supply in a control variable (`set supply = "$&v(vdd)"`) and computes each trim bit from it inside the loop.
