.subckt lna_esd IN OUT TEST DET TEST_GATE VDD VSS

* the kit's 2 kV pair at every pin that leaves the chip; the clamp from VDD
* and VDDO to VSS is the pad ring's
XINP VDD IN VSS diodevdd_2kv
XINN VDD IN VSS diodevss_2kv
XOUTP VDD OUT VSS diodevdd_2kv
XOUTN VDD OUT VSS diodevss_2kv
XTESTP VDD TEST VSS diodevdd_2kv
XTESTN VDD TEST VSS diodevss_2kv
XDETP VDD DET VSS diodevdd_2kv
XDETN VDD DET VSS diodevss_2kv

* test input
XRTEST TEST TEST_GATE VSS rppd w=1u l=7.8u  ; 2.07 kohm, limits a discharge into the thin inverter gates
.ends lna_esd
