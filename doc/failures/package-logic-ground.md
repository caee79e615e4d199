# Logic outputs tied to the board past the package

Once the package fixture sat between the board and the die, the 100 us
startup ramp at tt ran for more than 13 minutes where it had taken about
4 (run of 2026-12-20, extracted core, schematic LNA), and a 2 us window with
the clock running needed 16,000 time points against about 1,700 with the
rail bondwires shortened. The search logic runs in Icarus, and ngspice's
dac_bridge drives every logic output against the simulator's ground, which
is now the board's and not the die's vss. The trim, cmp_en and done inputs
of the core therefore held the die to the board through ideal sources, in
parallel with the 0.33 nH of the vss bondwires, and that loop rang at tens
of GHz after every clock edge. The clock and enable sources sat on the
board's ground too, so each clock edge returned through the vss bondwires.

Fix: each bridge output is carried to the die's vss by a unity copy inside
the top level, where the logic's own cells would sit, and the benches put
the sources of clk and en and the loads of the IF outputs on the die's vss,
since those pins meet the integrator's circuits on the die and have no
bondwire in the package. The same window then took 5,300 points. The rest
is the vdd and vss bondwires against the decoupling, which the trapezoidal
rule follows with sub-nanosecond steps while the clock runs and the LO is
off, so the 100 us ramp starts its clock 40 us before the end of the ramp,
well below the supply at which bias_ready can rise. The 1 us ramp keeps the
clock from the start.
