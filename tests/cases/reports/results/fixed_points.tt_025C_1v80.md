| cell | arc | slew (ns) | load (pF) | ngspice (ns) | table (ns) | error (%) | result |
|---|---|---|---|---|---|---|---|
