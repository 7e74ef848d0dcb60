# Stage characteriser: a lanes run stopped on "Timestep too small" after a resume

To save the idle end of each lanes run, the run was stopped once the last far tap
had risen (`stop when`), and resumed with a second stop once it had fallen. At tt
and ss the tables came out exactly as before, with 10 % less CPU a run. At ff the
nominal lanes run stopped on "Timestep too small" at 412 to 414 ps, named at node
ref, at two different lock points (band 2 at 0.22805 V and at 0.23024 V). That
time is where the last far tap's rising edge passes 0.8 of the supply, so the stop
itself and the resume after it are the cause. Wire loads on the bare outputs of
the lockdet and pd inputs and the default solver in place of KLU stopped at the
same time, because they do not touch the resume.

Fix: the lanes runs go back to one whole transient. The walk keeps its `stop when`,
because each of its steps ends there and the next one starts a new transient.
