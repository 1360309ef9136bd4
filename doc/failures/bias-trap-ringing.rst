Bias supply current sampled from integration ringing
====================================================

A scratch copy of the bias bench at tt read 17.9 uA to 21.5 uA of supply current at single time points where the core drew 10.1 uA.
The samples alternated between about 0.14 uA and 20 uA on successive steps, which is trapezoidal ringing in the pfet well and gate charge after the kick and not a circuit current.
The bench now sets Gear integration, and every current figure is an average over a window.
