Solver Verilator model name
===========================

``ngspice -- vlnggen`` takes the name of its library from the first source
file that ends in ``.v``. With only ``.sv`` sources it wrote a library called
``.so``, which no ``.model`` line can name by accident. The build now copies the
wrapper to ``solver_cosim.v`` in a scratch folder before running vlnggen.
Verilator still parses it as SystemVerilog, and the library comes out as
``solver_cosim.so``.

A plain ngspice run reads ``$ROOT`` in an ``.include`` line from the
environment but leaves it unexpanded in the d_cosim ``simulation`` string. The
bit-order check therefore writes the project path into copies of both files.
