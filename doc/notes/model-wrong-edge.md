# Model: lock on the wrong ring edge

With the transconductor's sign reversed, the behavioural loop did not drift away. It slid half a ring period and settled on the rising edge of the ring output, where the reversed detector gives negative feedback. Over the last 20 reference cycles its period was within 20 ppm and its phase error varied by 1.3 ps, so the period and variation tests alone called it locked.

The lock figure of the behavioural run therefore also requires the falling edge to lie within a quarter of an output period of the sampling instant. A loop of the right sign settles about 10 ps from it, and a loop of the wrong sign about 545 ps from it.
