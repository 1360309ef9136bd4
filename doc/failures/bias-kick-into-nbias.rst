Bias kick returned into nbias
=============================

A kick device that took current from pbias and returned it into nbias gave 445 ns from enable to 95% of the reference in a scratch copy of the bias bench at tt.
Its drain-source voltage collapsed as pbias approached nbias, so pbias stopped near 0.9 V and the core was left at about 1.5 uA, from where the beta multiplier grows slowly.
The kick now sinks to ground through the enable-gated device xmkicken, which takes pbias past its final value and brings the reference up within 60 ns.
