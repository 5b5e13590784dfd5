# Controller layout

The test-access controller (rtl/tac.sv) is laid out by the stock OpenROAD-flow-scripts of the
installed kit, on the ihp-sg13g2 platform, and its routed result is timed and checked afterwards.
The SystemVerilog is read by Yosys's slang front end. `make flow` runs the whole of it through
bench/flow_run.py, in build/flow, or in $SIGNOFF_DIR when signoff runs the bench. Every run starts
again from synthesis and takes one to two minutes on two cores.

## Floorplan

| Item | Value |
|---|---|
| Die | 100 x 100 um |
| Core | 59.5 x 60.5 um, about 20 um inside the die |
| Power | the platform's ring and grid on TopMetal1 and TopMetal2 |
| Clock tree | at most eight sinks a leaf, buffers 100 um apart |
| Fill | sg13g2_fill_1 and sg13g2_fill_2 only |

The cells fill about 40% of the core. A 50 um core is too narrow for the platform's power
stripes (PDN-0185).

## Constraints

| Port | Constraint |
|---|---|
| tck | 100 ns (10 MHz); uncertainty 0.5 ns for setup and 0.1 ns for hold |
| tdi, trst_n | valid 20 ns after the rising tck edge at the latest, held 5 ns after it |
| sel[7:0] | 50 ns of the period left to the mux's level shifters, 0 ns for hold |
| inputs | 0.5 ns transition |
| outputs | 20 fF load |

trst_n is timed as an asynchronous reset, so its release is checked for recovery and removal.
Cells and nets carry a 5% derate, early and late, both in the flow and in the final timing.

## Figures

The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners
together. Afterwards flow/sta.tcl times the final netlist with the flow's extracted SPEF in
OpenSTA, one corner a session, and flow/checks.tcl checks the final database.

| Figure | Source |
|---|---|
| violations | DRC entries in the detailed router's report (matched against the count in its log), plus the antenna and placement violations of the final layout |
| setup_slack_ns | worst setup or recovery slack of the two corners |
| hold_slack_ns | worst hold or removal slack of the two corners |

A missing or unreadable report, or a failed stage, stops the bench with an error.

## Layout picture

doc/tac_layout.png is drawn by OpenROAD's GUI from the last run in build/flow:

    QT_QPA_PLATFORM=offscreen openroad -no_init -no_splash flow/picture.tcl
