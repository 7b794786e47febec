// Five-stage inverter chain, each stage's output loaded by four inverters (the next stage and three side
// loads; the last stage by its three side loads and the output load). For a library that holds one inverter.
// Each inverter is a module of its own, kept apart until it is mapped, and the nets are kept, so that
// abc folds no pair of inverters and no side load is swept away.
(* keep_hierarchy *)
module inv_chain_stage (
    input  a,
    output y
);
    assign y = ~a;
endmodule

module inv_chain (
    input  a,
    output y
);
    (* keep *) wire [5:0] stage;
    (* keep *) wire [14:0] side;
    assign stage[0] = a;
    genvar k;
    generate
        for (k = 0; k < 5; k = k + 1) begin : chain
            inv_chain_stage drive (.a(stage[k]), .y(stage[k + 1]));
            inv_chain_stage load0 (.a(stage[k + 1]), .y(side[3 * k]));
            inv_chain_stage load1 (.a(stage[k + 1]), .y(side[3 * k + 1]));
            inv_chain_stage load2 (.a(stage[k + 1]), .y(side[3 * k + 2]));
        end
    endgenerate
    assign y = stage[5];
endmodule
