* Stand-in for the output buffer in the bench tests: comparators on the input difference behind two
* ideal delay lines, so the rising output edge lags by rise_delay and the falling by fall_delay,
* a known input capacitance, an input leak that steps at the input crossing as the bias resistor's
* current does in the buffer, and a known supply load (70 uW at 0.7 V).
* sel = 1 when rise_delay >= fall_delay (output high while both copies are high), else 0.
.subckt outbuf_dut inp inn out vdd vss
Cin inp vss {cin_test}
Bleak inp vss i={leak_dc}+{leak_step}*tanh({gain}*(v(inp)-v(inn)))
Rsupply vdd vss 7k
Bsource_r sr vss v=v(inp)-v(inn)
Rsource_r sr lr 100
Tline_r lr vss dr vss z0=100 td={rise_delay}
Rend_r dr vss 100
Bsource_f sf vss v=v(inp)-v(inn)
Rsource_f sf lf 100
Tline_f lf vss df vss z0=100 td={fall_delay}
Rend_f df vss 100
Bcopy_r cr vss v={vdd/2}*(1+tanh({gain}*v(dr)))
Bcopy_f cf vss v={vdd/2}*(1+tanh({gain}*v(df)))
Bout out vss v={sel}*min(v(cr),v(cf))+(1-{sel})*max(v(cr),v(cf))
.ends outbuf_dut
