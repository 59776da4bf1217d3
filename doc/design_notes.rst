Design notes
============

Each entry is a failure met while designing, with its cause and its fix.

supply_good pull-up had no model
--------------------------------
The first weak pull-up was one PMOS of 0.5/40 um, and ngspice stopped with no
model for it. The kit's g5v0d10v5 bins end at L = 20 um. The pull-up is now
two 0.5/20 um devices in series.

Measures at half supply failed in control mode
-----------------------------------------------
``meas ... when v(out)={vdd/2}`` failed because deck parameters are not
visible in ngspice's control language. The threshold is now taken from the
supply node itself (``mean(v(vdd)) / 2``).

Bridge path too close to its limit
----------------------------------
The planned 5.5 mm of NMOS and 9 mm of PMOS gave 1.17 ohm at ss_hot and 4.5 V
(2.35 ohm mm for the NMOS, 6.68 ohm mm for the PMOS), with almost no margin to
1.2 ohm. The halves now have 6 mm and 10 mm, which measure 1.085 ohm in the
``bridge_ron`` bench at ss_hot.

Gate pull-up junction stopped the transient
-------------------------------------------
When the output rose above vdd during dead time, the PMOS gate-drain
capacitance lifted gp 0.84 V above vdd. That forward-biased the drain junction
of the 400 um final gp pull-up, and the transient stopped with "timestep too
small". Gear integration and looser tolerances did not help. The final gp
pull-up is now 800 um and the gn pull-down 400 um, which hold the gates to
their rails.

Dead time too short with plain gate sensing
-------------------------------------------
Gate sensing alone gave 0.65 to 0.84 ns at tt, below the 2 ns floor. Each
"other device is off" signal now passes an asymmetric RC delay (res_high_po
and MIM) that slows only the enabling edge, so a narrow pulse cannot shorten
the protection.

Falling dead time too long
--------------------------
The NOR trips low, so the falling p_on edge took 5.9 ns at tt and 8.4 ns at
ss_hot. Halving its delay resistor brought it to 3.8 ns at tt and under 5 ns
at ss_hot.

Dead time read to 0.01 ns only
------------------------------
Differences of two ``meas when`` results in control mode were quantised. The
``dead_time`` bench uses trig/targ measures, each preset so that a missed
event prints as failed.
