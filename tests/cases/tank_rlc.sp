* ideal parallel RLC tank, f0 = 9 GHz, Q = 12: R = 200 ohm, L = R/(Q w0), C = Q/(R w0)
* driven by a 1 A AC current, so v(t) is the impedance; used by tests/test_tank.py
i1 0 t dc 0 ac 1
r1 t 0 200
l1 t 0 0.29473137609610246n
c1 t 0 1.0610329539459688p
.control
set num_threads=1
ac lin 2001 6e9 12e9
wrdata tank_ac.txt real(v(t)) imag(v(t))
echo tank-ac-done
.endc
.end
