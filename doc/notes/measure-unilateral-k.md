# Rollett K at a unilateral point

At a point where S12 S21 = 0 the Rollett factor divides by zero. `twoport.stability` gave such a point K = +inf whatever its reflections, so a two-port with |S11| = 1.2 and no feedback passed the K row.

With S12 S21 = 0 the numerator of K is (1 - |S11|^2)(1 - |S22|^2), and the two-port is unconditionally stable exactly when both |S11| and |S22| are below 1. Such a point now gets K = +inf when both are below 1, and K = -inf otherwise, so the K row fails on it. The tests feed |S11| = 1.2, |S22| = 1.2, both, and |S11| = 1.0, in both port orders.
