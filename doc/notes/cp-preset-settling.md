# vctrl preset settling time

The preset must bring C1 from 0 V to within 5 mV of vmid in 0.3 us. The preset switch can only reach vctrl, and C1 sits behind the filter's 20 kOhm, so C1 charges with a time constant of R C1 = 0.6 us (tt) however strong the follower is. Settling 0.9 V to 5 mV takes ln(180) R C1 = 3.1 us with an ideal source on vctrl, and even a source held at vdd would need 0.42 us just to bring C1 to 0.9 V.

The follower in the cell reaches 3.6 us at tt, 4.8 us at ss_hot and 2.6 us at ff_cold, within about 15% of that floor. Reaching 0.3 us needs a preset switch on the C1 node itself, which requires a C1 port on the loop filter and a matching port on the charge pump. A follower driving 30 pF directly then needs about 100 uA of slew current.
