Design failures
===============

Each entry names a failure met while the converter was designed, its cause and the fix.

d_cosim outputs above bit 31
----------------------------
The d_cosim model of the logic drove only its low 32 outputs. The shim that ``ngspice vlnggen``
compiles tests each output bit with ``(1 << i)``, an ``int``, and the logic has 50 outputs. The
Makefile builds from a copy of the shim with ``1ULL``.
