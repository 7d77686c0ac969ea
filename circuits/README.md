# Circuits

Each leaf block of Rouqa is one ngspice subcircuit in a file of its own name. The loop top
(`rouqa_core.sp`) instantiates them and is not a leaf cell.

## Rules for every cell

- Transistors are ASAP7 BSIM-CMG devices loaded through OSDI, so instance names start with `N`.
  Width is set by `nfin`; `w` is not given. Each transistor is one instance and carries one
  mismatch offset. The reason for its size sits in a short comment beside it.
- NMOS bulk goes to `vss`, PMOS bulk to `vdd`.
- Resistors and capacitors are ideal and written `{value*rscale}` and `{value*cscale}`.
- Every local net carries `{cwire}` to `vss`; inside `ilfd` and `outbuf` it is `{cwire*wire_div}`.
- No ideal source, switch, delay, controlled source or XSPICE element appears in a cell.
- Supplies are the last ports (`vdd vss`, or `vss` alone for the passive filter). Buses are single ports,
  most significant bit first.

## Ports

| Cell | Ports before `vdd vss` | Notes |
| --- | --- | --- |
| bias | `en ibcp ibdiv vmid` | `ibcp` sinks the pump's amplifier tail current and `ibdiv` the ILFD DAC's reference, each from a diode in the receiving cell; `vmid` is the low-impedance preset level |
| pfd | `ref fb clr up upb dn dnb slip` | `up` is high while ref leads fb; `slip` is high while up or dn is wider than about 100 ps; `clr` high holds both sides reset, so an edge during it sets nothing |
| chargepump | `up upb dn dnb icp3 icp2 icp1 icp0 hold preset vmid ib vctrl vc1` | `up` sources current into `vctrl`; Icp = 15 µA + 3 µA × code, set by vdd/2 across a resistor inside the cell; `ib` only biases the amplifiers and stops the pump when the bias cell is off; `hold` steers both sources to the idle node, which the idle amplifier keeps at `vctrl`; `upb` and `dnb` are unused; `preset` ties `vctrl` and `vc1` to `vmid` |
| loopfilter | `vctrl vc1` (then `vss` alone) | R from `vctrl` to `vc1`, C1 from `vc1` to `vss`, C2 from `vctrl` to `vss` |
| vco | `vctrl band3 band2 band1 band0 en vp vn` | frequency rises with `vctrl`; a higher band code adds capacitance and lowers it |
| calpath | `vp vn i_tap cal_sel cal_en div_in` | `cal_sel` high routes the ÷2 of the VCO to `div_in`, low routes `i_tap` |
| ilfd | `vp vn dac5 dac4 dac3 dac2 dac1 dac0 en ib ip in qp qn` | a higher code means more tail current and a faster free-running ring |
| outbuf | `inp inn out` | `out` is in phase with `inp` |
| divider | `div_in msel1 msel0 rst fb` | divides by 6 + msel (0, 1, 2); `rst` high holds the count |
