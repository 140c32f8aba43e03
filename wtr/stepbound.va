// Step bound for the benches
`include "disciplines.vams"

// Bound the simulator's time step to the control node's voltage times unit (seconds a volt).
// The node is read only; the module adds nothing to the circuit.
module stepbound(control);
    inout control;
    electrical control;
    parameter real unit = 1e-12 from (0:inf);
    parameter real least = 0.1 from (0:inf);

    analog begin
        $bound_step(max(V(control), least) * unit);
    end
endmodule
