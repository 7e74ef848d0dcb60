# Pump lost 0.33 fC a cycle in lock through its switch crossings

**Seen.** With pd driving cp at zero skew and vctrl held at 0.35 V (tt, schematic, 10 cycles at 4 GHz, build/pd/wip/t_cp.py), the net charge into vctrl was -0.33 fC a cycle, a static phase error of about 5 ps. The current into vctrl dipped to -20 uA at the start of each pulse pair.

**Cause.** Both output pairs of pd crossed at mid supply. On the NMOS side dnb fell before dn rose, so both NMOS switches were briefly off, the sink pulled its drain node from 0.25 V to 0.05 V, and vctrl refilled it when dn opened. The PMOS side had the same gap at the end of the pulse.

**Fix.** The output inverters of pd are skewed so that up and upb cross low (3 NMOS fins, 1 PMOS fin) and dn and dnb cross high (4 PMOS fins, 1 NMOS fin). Each switch pair then makes before it breaks at both edges. The same run gave -0.004 fC a cycle (0.05 ps).
