// Test cells for the function reader: a mux built from a UDP, and a flip-flop it must refuse.
primitive case_mux2 (z, a, b, s);
	output z;
	input a, b, s;
	table
		0 ? 0 : 0;
		1 ? 0 : 1;
		? 0 1 : 0;
		? 1 1 : 1;
	endtable
endprimitive

primitive case_latch (q, clk, d);
	output q;
	reg q;
	input clk, d;
	table
		1 0 : ? : 0;
		1 1 : ? : 1;
		0 ? : ? : -;
	endtable
endprimitive

module case_mux (X, A0, A1, S);
	output X;
	input A0, A1, S;
	case_mux2 (X, A0, A1, S);
endmodule

module case_aoi (Y, A1, A2, B1);
	output Y;
	input A1, A2, B1;
	wire int_fwire_0, int_fwire_1;
	and (int_fwire_0, A1, A2);
	or (int_fwire_1, int_fwire_0, B1);
	not (Y, int_fwire_1);
endmodule

module case_latch_cell (Q, CLK, D);
	output Q;
	input CLK, D;
	case_latch (Q, CLK, D);
endmodule

module case_aoi_cond (Y, A1, A2, B1);
	output Y;
	input A1, A2, B1;
	wire int_fwire_0, int_fwire_1;
	and (int_fwire_0, A1, A2);
	or (int_fwire_1, int_fwire_0, B1);
	not (Y, int_fwire_1);
	specify
		(posedge A1 => (Y : A1)) = (0.0,0.0);
		if ((A1 == 1'b1 && A2 == 1'b0))
			(posedge B1 => (Y : B1)) = (0.0,0.0);
		if ((A1 == 1'b1 && A2 == 1'b0))
			(negedge B1 => (Y : B1)) = (0.0,0.0);
		if ((A1 == 1'b0 && A2 == 1'b1))
			(posedge B1 => (Y : B1)) = (0.0,0.0);
		if ((A1 == 1'b0 && A2 == 1'b0))
			(posedge B1 => (Y : B1)) = (0.0,0.0);
		ifnone
			(posedge B1 => (Y : B1)) = (0.0,0.0);
	endspecify
endmodule

module case_aoi_unparsed (Y, A1, A2, B1);
	output Y;
	input A1, A2, B1;
	wire int_fwire_0, int_fwire_1;
	and (int_fwire_0, A1, A2);
	or (int_fwire_1, int_fwire_0, B1);
	not (Y, int_fwire_1);
	specify
		if ((A1 != 1'b1 || A2 == 1'b0))
			(posedge B1 => (Y : B1)) = (0.0,0.0);
	endspecify
endmodule

module case_aoi_short (Y, A1, A2, B1);
	output Y;
	input A1, A2, B1;
	wire int_fwire_0, int_fwire_1;
	and (int_fwire_0, A1, A2);
	or (int_fwire_1, int_fwire_0, B1);
	not (Y, int_fwire_1);
	specify
		if ((A1 == 1'b1 && A2 == 1'b0))
			(posedge B1 => (Y : B1)) = (0.0,0.0);
		if ((A1 == 1'b1 && A2 == 1'b1))
			(posedge B1 => (Y : B1)) = (0.0,0.0);
	endspecify
endmodule
