# Detector bench: pulse measure with the window low

The first detector bench read the held difference 50 ps after the rising edge of the sampler's pulse (`pon`), and it searched for that edge after every reference edge of every sweep. One sweep holds the window low to show that no charge reaches `vctrl` outside the window, and there the sampler rightly gives no pulse. At ss_cold the search found no edge in any of those cycles, so the run was void (bench `detector`, ss_cold, build/detector/landed-ss_cold, schematic).

The bench now reads the held difference 50 ps after the pulse-start signal (`go`), which trips in every cycle whether or not the window was high. The pulse edge is only searched for where a pulse must exist (the pulse width in the centred sweep), and a missing edge there ends the run with an error.
