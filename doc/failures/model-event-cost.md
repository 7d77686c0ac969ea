# Model too slow for the logic bench's share

The first cut refreshed vctrl for the VCO whenever it had moved by 50 µV, and the VCO searched its table
at every edge. A 2 µs closed loop took 3.6 CPU seconds in Icarus, because the C2 step of every long
acquisition pulse gave thousands of refreshes a cycle, and a table search costs about 8 µs in vvp.

The filter now publishes its exact trajectory at each pump event (a level, a ramp and a decaying term),
and the VCO and the pump evaluate it where they need it, so the VCO sees the exact vctrl with no
refresh events. The nets that testbenches read are refreshed every 1 mV. The VCO keeps the table segment
in use and searches again only when vctrl leaves it, and the ILFD keeps its lock window as two VCO
frequencies. The same loop now takes 0.8 s, and a cold start with the controller about 1 s.
