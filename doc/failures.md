# Design failures

Each entry says what failed, its cause and its fix.

- The mixer's first match was designed for a 25 ohm RF node and gave S11 of -7.7 dB with
  an ideal TIA in a sizing run. The RF node sits near 9 ohm, because Cd shorts the drains
  at RF and only Ron remains. The match was redesigned for 9.4 ohm (1.57 nH shunt coil,
  3.3 pF series capacitor), which gave -21.7 dB in the same sizing run.
