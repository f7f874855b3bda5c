* ----------------------------------------------------------------------------
* taflo.spice  Taflo clock macro, connecting its five blocks
* ----------------------------------------------------------------------------

.subckt taflo VDD VSS EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT

* Bias
xreference VDD VSS EN PBIAS PCASC NBIAS reference

* Mirror pair, trimmed strings and converter
xcore VDD VSS PBIAS PCASC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+     CHARGE CHARGE_B TRANSFER RESET SELECT_REF1 SELECT_REF2 SELECT_REF3
+     SELECT_FEED1 SELECT_FEED2 SELECT_FEED3 VREF VFVC core

* Loop integrator
xamplifier VDD VSS EN HOLD NBIAS VFVC VREF CHOP CHOP_B CTRL amplifier

* Ring oscillator
xoscillator VDD VSS EN NBIAS CTRL CLK CLK_B OUT oscillator

* Converter phases
xdivider VDD VSS EN CLK CLK_B CHARGE CHARGE_B TRANSFER RESET CHOP CHOP_B
+        SELECT_REF1 SELECT_REF2 SELECT_REF3 SELECT_FEED1 SELECT_FEED2 SELECT_FEED3 HOLD
+        divider

* Wire loads between blocks
* Estimated as 0.1 fF/um of met2 over field for the route lengths of a
* floor plan with the core in the middle and the other blocks around it.
Cwire_pbias    PBIAS    VSS 8f
Cwire_pcasc    PCASC    VSS 8f
Cwire_nbias    NBIAS    VSS 12f
Cwire_vref     VREF     VSS 5f
Cwire_vfvc     VFVC     VSS 5f
Cwire_ctrl     CTRL     VSS 6f
Cwire_hold     HOLD     VSS 6f
Cwire_clk      CLK      VSS 6f
Cwire_clk_b    CLK_B    VSS 6f
Cwire_charge   CHARGE   VSS 8f
Cwire_charge_b CHARGE_B VSS 8f
Cwire_transfer TRANSFER VSS 8f
Cwire_reset    RESET    VSS 8f
Cwire_chop     CHOP     VSS 6f
Cwire_chop_b   CHOP_B   VSS 6f
Cwire_select_ref1  SELECT_REF1  VSS 8f
Cwire_select_ref2  SELECT_REF2  VSS 8f
Cwire_select_ref3  SELECT_REF3  VSS 8f
Cwire_select_feed1 SELECT_FEED1 VSS 8f
Cwire_select_feed2 SELECT_FEED2 VSS 8f
Cwire_select_feed3 SELECT_FEED3 VSS 8f

.ends taflo
