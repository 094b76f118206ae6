* Asymmetric resistive pi network between two 50 ohm ports: a known answer for meas.sparams
* Test case, ideal resistors. Known S from the values by ABCD in tests/test_sparams.py.
* Asymmetric on purpose: S11 (-16.0 dB) and S22 (-24.5 dB) differ, so swapped ports show.
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
Rsh1 p1 0 75      ; shunt at port 1
Rser p1 p2 33     ; series arm
Rsh2 p2 0 150     ; shunt at port 2, twice port 1's: the asymmetry
.csparam Rbase=50
.control
set num_threads=1
sp lin 1991 0.1e9 20e9 0   ; the sp bench's grid: 10 MHz steps, 0.1 to 20 GHz
wrs2p pi_network.s2p
quit
.endc
.end
