* Bench driver in place of the divider: per side, an inverter between the rails vlo and vhi into the
* divider node load, its gate driven by a square wave with 10 ps edges. pfin and nfin set the rise
* and the fall at the divider node.
Vdd vdd 0 {vdd}
Vdrive_hi drive_hi 0 {vhi}
Vdrive_lo drive_lo 0 {vlo}
Vgate_p gate_p 0 pulse({vdd} 0 0 10p 10p {0.5/freq-10p} {1/freq})
Vgate_n gate_n 0 pulse(0 {vdd} 0 10p 10p {0.5/freq-10p} {1/freq})
Ndrv_pp inp gate_p drive_hi vdd pmos_lvt l=20n nfin={pfin}
Ndrv_pn inp gate_p drive_lo 0 nmos_lvt l=20n nfin={nfin}
Ndrv_np inn gate_n drive_hi vdd pmos_lvt l=20n nfin={pfin}
Ndrv_nn inn gate_n drive_lo 0 nmos_lvt l=20n nfin={nfin}
Cnode_p inp 0 {10f*cscale} $ divider node without its buffers
Cnode_n inn 0 {10f*cscale}
