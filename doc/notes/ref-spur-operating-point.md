# Operating point of the spur bench at ss_cold

The first runs of the `ref_spur` bench at ss_cold never got past the operating point of the first ring run. Dynamic and true gmin stepping failed, source stepping failed on a singular matrix, and ngspice's transient operating point then ran for 25 minutes before we stopped it (build/spur/t4ss, schematic). At tt the same deck converged by gmin stepping.

Each test below solved the first transient's operating point at ss_cold with the ring held, band 10 and `vctrl` at 0.8 V (build/spur/bis, schematic). Note that a plain `op` does not apply the ring's hold, so only `tran` tests count.

| Circuit | Result |
| --- | --- |
| whole bench | transient operating point still running after 200 s, also with 1 ns or 10 ns steps |
| without sampler, helper, StrongARM, edge flags and filter | gmin stepping fails, transient operating point in 1532 iterations |
| without sampler, helper and StrongARM | gmin stepping fails, transient operating point in 1465 iterations |
| without the sampler | gmin stepping fails, transient operating point in 2752 iterations |
| sampler fed 10 uA from a current source | true gmin stepping converges in 2198 iterations |

The sampler fed from the bias block is what held the solution back. The bench now feeds the sampler's `ibias` from a 10 uA source, as the detector bench does, and the bias block's `ib_smp` output drives a diode load, as in the vco bench. The helper still takes its current from the bias block. Source stepping never converged on this circuit, so the deck skips it (`optran 1 1 0 100n 10u 0`).

We did not trace which node of the sampler and the bias block failed to converge. The top has the same connection, so its operating point at ss_cold may need the same care.
