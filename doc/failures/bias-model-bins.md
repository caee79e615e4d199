# Bias devices outside the model's bins

A pfet of w 0.42 l 20 failed the model's parameter check at ss (negative
Pclm), and l 50 has no model bin.

Cause: the kit's binned pfet_01v8 model does not cover every long, narrow
size.

Fix: the start-up's pull-up is w 0.5 l 20.
