# VCO tap deck without an operating point at ff

**Symptom.** At ff the tap deck (VCO cell, disabled ILFD and calibration path) stopped before its
transient: "singular matrix: check node n.xvco.n.x3.npp#t", then gmin and source stepping failed in
band 7 and band 11. The same bands ran at tt and ss.

**Cause.** Two things, each enough at ff. The ring was started with `.ic v(vp)={vdd} v(vn)=0`, which
the VCO testbench had already found to make the operating point ill-conditioned. And with cal_en low
the calibration path's C²MOS nodes have no DC path, as the divider's TSPC nodes have none.

**Fix.** Both decks set `rshunt=1e10`, as every deck with the divider or the PFD does. The tap deck
starts the ring with an 8-fin NMOS on each of vp and vn, the one on vp pulsed once, instead of the
`.ic`. Band 11 at ff then started and counted 9.2 GHz.

**Run.** `python3 benches/divbuf/run.py --corner ff --samples 1`, build/divbuf/ff_wire1/vco/band7 and
band11, then the same decks by hand with each change alone.
