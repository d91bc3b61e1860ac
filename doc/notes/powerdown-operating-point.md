# Power-down current read from an operating point

The first power-down bench took the supply current from an operating point with EN low and IREF off and read 47.6 uA at typical, about the whole comparator's running current. Nothing was running: the operating point had put the NAND SR latch at its metastable point (q and qb at 0.61 V), where both its gates and the output select's gates behind q conduct. The same deck with a 0 V source in each block's supply converged to q low and gave 10.4 nA, so the figure depended on which of the latch's three DC solutions the solver found.

A `.nodeset` on q and qb did not change it, as it had not for the trip searches (sr-latch-start.md). The bench now runs a 200 ns transient from the fixture's initial condition, which holds the SR latch low, and averages the supply current over its last 50 ns: 10.2 nA at typical on the extracted core. It also checks that pbias, nbias and OUT sit at their power-down rails.

The same trap lies in every DC sweep of the continuous mode, where OUT follows ct through the output select while q may sit at mid-rail. The hysteresis, single-edge and continuous residual benches therefore read their thresholds on ct, and the continuous supply current is averaged in a transient with the input held at the trip point.
