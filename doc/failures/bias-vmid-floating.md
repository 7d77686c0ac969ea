# vmid floats while the bias is off

**Symptom.** The first bias deck at tt, which starts with en low, failed in sim.run on `singular matrix: check node n.xb.nfoln#t`. The ss and ff runs passed.

**Cause.** With en low both vmid followers are off and vmid has no DC path at all.

**Fix.** Nvmidoff parks vmid at vss while en is low.
