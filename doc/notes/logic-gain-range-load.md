# Logic: GAIN_RANGE cleared by the gain load

In the first sequencer testbench run (`tests/rtl/tb_pll_sequencer.sv`, Icarus) the code-range assertion fired in IDLE: GAIN_INIT had been written at its maximum, the DTC code clipped at 127, and GAIN_RANGE stayed low. K follows GAIN_INIT in IDLE through a load on every cycle, and the load cleared the flag on every cycle as well, so a K beyond 127 codes a period was never reported until the sequencer left IDLE.

The flag now has two parts. The code-limit part is registered from the K in use on every cycle, so it is never cleared by a load and always describes the code on the DTC in the same cycle. The rail part is sticky and is cleared by a load.
