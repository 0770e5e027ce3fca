// Flip-flops on the kit's ihp_dff_r UDP, each with one fault the flip-flop reader must refuse.
module case_dff_unclosed (Q, Q_N, CLK, D, RESET_B);
	output Q, Q_N;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	wire int_fwire_IQ, int_fwire_IQN, int_fwire_r;
	wire xcr_0;

	not (int_fwire_r, delayed_RESET_B);
	buf (xcr_0, 0);
	ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0;
	buf (Q, int_fwire_IQ);
	not (int_fwire_IQN, int_fwire_IQ);
	buf (Q_N, int_fwire_IQN);
endmodule

module case_dff_short (Q, Q_N, CLK, D, RESET_B);
	output Q, Q_N;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	wire int_fwire_IQ, int_fwire_IQN, int_fwire_r;

	not (int_fwire_r, delayed_RESET_B);
	ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r);
	buf (Q, int_fwire_IQ);
	not (int_fwire_IQN, int_fwire_IQ);
	buf (Q_N, int_fwire_IQN);
endmodule

module case_dff_undriven_reset (Q, Q_N, CLK, D, RESET_B);
	output Q, Q_N;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	wire int_fwire_IQ, int_fwire_IQN, int_fwire_r;
	wire xcr_0;

	buf (xcr_0, 0);
	ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
	buf (Q, int_fwire_IQ);
	not (int_fwire_IQN, int_fwire_IQ);
	buf (Q_N, int_fwire_IQN);
endmodule

module case_dff_missing (Q, Q_N, CLK, D, RESET_B);
	output Q, Q_N;
	input CLK, D, RESET_B;
	wire int_fwire_IQ, int_fwire_IQN;

	and (int_fwire_IQ, CLK, D, RESET_B);
	buf (Q, int_fwire_IQ);
	not (int_fwire_IQN, int_fwire_IQ);
	buf (Q_N, int_fwire_IQN);
endmodule
