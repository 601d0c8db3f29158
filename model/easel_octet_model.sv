// Harmonic LTI model of the easel-octet front end, after Reconfigurable Passive Mixer-First Receivers, Sections 2.2 to 2.4.
module easel_octet_model #(
  // LO and source
  parameter real F_LO = 200e6,
  parameter real RS = 50.0,

  // Mixer core, extracted
  parameter real RSW = 7.7838,          // switch resistance, ohm
  parameter real CRF = 2.0154e-12,      // RF node to ground
  parameter real CAC = 110.70e-12,      // coupling capacitor
  parameter real CB = 62.886e-12,       // baseband capacitor, each phase
  parameter real ON_FRACTION = 0.8931,  // effective on-time over T / N

  // Amplifier gain at 5 MHz under each code's own load
  parameter real A_H3_1 = 26.873,
  parameter real LAG_H3_1_DEG = 1.6266,
  parameter real A_H3_5 = 25.093,
  parameter real LAG_H3_5_DEG = 1.9348,
  parameter real A_DEEP = 24.523,
  parameter real LAG_DEEP_DEG = 2.0337,
  parameter real A_CM = 0.0,            // common-mode gain, even harmonics
  parameter int CODE_H3_1 = 14342,
  parameter int CODE_H3_5 = 14709,
  parameter int CODE_DEEP = 14842,

  // Conductance of each code bit, per leg, siemens
  parameter real G_B0 = 16.000e-6,
  parameter real G_B1 = 32.013e-6,
  parameter real G_B2 = 64.025e-6,
  parameter real G_B3 = 128.051e-6,
  parameter real G_B4 = 256.102e-6,
  parameter real G_B5 = 16.000e-6,
  parameter real G_B6 = 32.013e-6,
  parameter real G_B7 = 64.025e-6,
  parameter real G_B8 = 128.051e-6,
  parameter real G_B9 = 16.000e-6,
  parameter real G_B10 = 32.013e-6,
  parameter real G_B11 = 16.000e-6,
  parameter real G_B12 = 32.013e-6,
  parameter real G_B13 = 64.025e-6,
  parameter real G_B14 = 128.051e-6,

  // Noise at 5 MHz
  parameter real VN = 2.084e-9,         // amplifier differential input noise, V/rtHz
  parameter real IN_NET_H3_1 = 1.856e-12, // network noise into each bi node, A/rtHz
  parameter real IN_NET_H3_5 = 3.640e-12,
  parameter real TEMP_C = 27.0,

  // Amplifier output swing under each code's load, differential peak, and
  // the sharpness of its knee
  parameter real SWING_H3_1 = 0.769,
  parameter real SWING_H3_5 = 0.727,
  parameter real KNEE_H3_1 = 3.778,
  parameter real KNEE_H3_5 = 3.927,

  parameter int HARMONICS = 64          // alias sums run to this LO harmonic
) (
  input logic [14:0] code               // bit k drives code<k>
);

  localparam int N = 8;
  localparam real PI = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real F_AMP = 5e6;          // frequency of the gain and noise benches

  // COMPLEX NUMBERS
  // Icarus has no real-valued structs, so a complex number is the bit images
  // of its two parts.

  typedef logic [127:0] complex_t;

  function automatic complex_t cx(input real re_part, input real im_part);
    return {$realtobits(re_part), $realtobits(im_part)};
  endfunction

  function automatic real re(input complex_t z);
    return $bitstoreal(z[127:64]);
  endfunction

  function automatic real im(input complex_t z);
    return $bitstoreal(z[63:0]);
  endfunction

  function automatic complex_t cadd(input complex_t a, input complex_t b);
    return cx(re(a) + re(b), im(a) + im(b));
  endfunction

  function automatic complex_t csub(input complex_t a, input complex_t b);
    return cx(re(a) - re(b), im(a) - im(b));
  endfunction

  function automatic complex_t cmul(input complex_t a, input complex_t b);
    return cx(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
  endfunction

  function automatic complex_t cscale(input complex_t a, input real s);
    return cx(s * re(a), s * im(a));
  endfunction

  function automatic real cabs2(input complex_t a);
    return re(a) * re(a) + im(a) * im(a);
  endfunction

  function automatic real cabs(input complex_t a);
    return $sqrt(cabs2(a));
  endfunction

  function automatic complex_t cinv(input complex_t a);
    real m;
    m = cabs2(a);
    return cx(re(a) / m, -im(a) / m);
  endfunction

  function automatic complex_t cdiv(input complex_t a, input complex_t b);
    return cmul(a, cinv(b));
  endfunction

  function automatic complex_t conj(input complex_t a);
    return cx(re(a), -im(a));
  endfunction

  function automatic complex_t parallel(input complex_t a, input complex_t b);
    return cinv(cadd(cinv(a), cinv(b)));
  endfunction

  function automatic complex_t cexpj(input real phase);
    return cx($cos(phase), $sin(phase));
  endfunction

  function automatic real db20(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // CIRCULANT FROM THE CODE PINS

  function automatic real bit_conductance(input int bit_index);
    case (bit_index)
      0: return G_B0;
      1: return G_B1;
      2: return G_B2;
      3: return G_B3;
      4: return G_B4;
      5: return G_B5;
      6: return G_B6;
      7: return G_B7;
      8: return G_B8;
      9: return G_B9;
      10: return G_B10;
      11: return G_B11;
      12: return G_B12;
      13: return G_B13;
      default: return G_B14;
    endcase
  endfunction

  // Conductance g_n of leg index n: code<4:0> leg 0, code<8:5> legs 3 and 5,
  // code<10:9> leg 2, code<14:11> leg 6
  function automatic real leg(input logic [14:0] word, input int n);
    int first, count;
    real g;
    case (n)
      0: begin first = 0; count = 5; end
      3, 5: begin first = 5; count = 4; end
      2: begin first = 9; count = 2; end
      6: begin first = 11; count = 4; end
      default: return 0.0;
    endcase
    g = 0.0;
    for (int b = first; b < first + count; b++)
      if (word[b]) g += bit_conductance(b);
    return g;
  endfunction

  function automatic real y_sum(input logic [14:0] word);
    real total;
    total = 0.0;
    for (int n = 0; n < N; n++) total += leg(word, n);
    return total;
  endfunction

  // DFT of the circulant, Y_k of (2.4). The pulse runs lo0 to lo7, so leg n
  // carries exp(+j n k 2 pi / N), the conjugate of the reference's sign.
  function automatic complex_t y_dft(input logic [14:0] word, input int k);
    complex_t total;
    total = cx(0.0, 0.0);
    for (int n = 0; n < N; n++)
      total = cadd(total, cscale(cexpj(2.0 * PI * n * k / N), leg(word, n)));
    return total;
  endfunction

  // AMPLIFIER

  // Position of a code's load between the H3 = 1 and H3 = 5 loads. The
  // network noise and the swing are linear along it, past the H3 = 5 load too.
  function automatic real load_position(input logic [14:0] word);
    real g1, g5;
    g1 = y_sum(15'(CODE_H3_1));
    g5 = y_sum(15'(CODE_H3_5));
    if (g5 == g1) return 0.0;
    return (y_sum(word) - g1) / (g5 - g1);
  endfunction

  function automatic real interpolate(input real at_h3_1, input real at_h3_5, input real position);
    return at_h3_1 + (at_h3_5 - at_h3_1) * position;
  endfunction

  // A figure benched under the three loads, linear in the load between the
  // two nearest of them. Loads above the H3 = 5 code's run towards the deep
  // code's.
  function automatic real along_loads(input logic [14:0] word, input real at_h3_1, input real at_h3_5,
                                      input real at_deep);
    real g5, g_deep;
    g5 = y_sum(15'(CODE_H3_5));
    g_deep = y_sum(15'(CODE_DEEP));
    if (y_sum(word) <= g5 || g_deep == g5) return interpolate(at_h3_1, at_h3_5, load_position(word));
    return interpolate(at_h3_5, at_deep, (y_sum(word) - g5) / (g_deep - g5));
  endfunction

  real gain_scale = 1.0;                // set only by the blocker functions

  // Differential gain at the IF, one pole placed by the lag measured at
  // 5 MHz. A negative IF gives the conjugate.
  function automatic complex_t amp_gain(input logic [14:0] word, input real f_if);
    real magnitude, lag, pole, dc;
    magnitude = gain_scale * along_loads(word, A_H3_1, A_H3_5, A_DEEP);
    lag = along_loads(word, LAG_H3_1_DEG, LAG_H3_5_DEG, LAG_DEEP_DEG) * PI / 180.0;
    if (lag <= 0.0) return cx(magnitude, 0.0);
    pole = F_AMP / $tan(lag);
    dc = magnitude * $sqrt(1.0 + (F_AMP / pole) ** 2);
    return cdiv(cx(dc, 0.0), cx(1.0, f_if / pole));
  endfunction

  function automatic bit is_odd(input int k);
    return ((k % 2) + 2) % 2 == 1;
  endfunction

  // TERMINATION

  // Y_B,k = y_sum + A_k Y_k (2.4), with A_k the differential gain for odd k
  // and the common-mode gain for even k
  function automatic complex_t y_b(input logic [14:0] word, input int k, input real f_if);
    complex_t gain;
    gain = is_odd(k) ? amp_gain(word, f_if) : cx(A_CM, 0.0);
    return cadd(cx(y_sum(word), 0.0), cmul(gain, y_dft(word, k)));
  endfunction

  // Y'_B,k with CB at the IF (2.21)
  function automatic complex_t y_b_if(input logic [14:0] word, input int k, input real f_if);
    return cadd(y_b(word, k, f_if), cx(0.0, 2.0 * PI * f_if * CB));
  endfunction

  function automatic real sinc(input real x);
    if (x == 0.0) return 1.0;
    return $sin(x) / x;
  endfunction

  // Scaling factor Gamma_N,k (2.14)
  function automatic real gamma_n(input int k);
    return sinc(PI * k / N) ** 2 / N;
  endfunction

  // Each switch conducts for an effective fraction D of its T / N slot, as
  // its gate edges leave it. The charge balance of (2.9) over the shorter
  // window scales the baseband current by D sinc(pi k D / N) and the
  // source admittance by D.
  function automatic real sinc_on(input int k);
    return sinc(PI * k * ON_FRACTION / N);
  endfunction

  function automatic real turns(input int k);
    return ON_FRACTION * sinc_on(k);
  endfunction

  // SOURCE SEEN BY THE SWITCHES
  // The 50 ohm source reaches the switches through Cac, with the RF node
  // capacitance to ground, so the antenna impedance Z_a of the reference is
  // the Thevenin impedance of that network at each harmonic.

  function automatic complex_t z_cac(input real f);
    return cx(0.0, -1.0 / (2.0 * PI * f * CAC));
  endfunction

  function automatic complex_t z_crf(input real f);
    return cx(0.0, -1.0 / (2.0 * PI * f * CRF));
  endfunction

  function automatic complex_t z_a(input real f);
    return parallel(cadd(cx(RS, 0.0), z_cac(f)), z_crf(f));
  endfunction

  // Source EMF reaching the RF node, open circuit
  function automatic complex_t emf_ratio(input real f);
    return cdiv(z_crf(f), cadd(cadd(cx(RS, 0.0), z_cac(f)), z_crf(f)));
  endfunction

  // Z'_a at the RF image of the IF through harmonic m. A negative m is the
  // lower sideband, seen at baseband as the conjugate.
  function automatic complex_t z_a_switch(input int m, input real f_if);
    real f;
    f = m * F_LO + f_if;
    if (f >= 0.0) return cadd(z_a(f), cx(RSW, 0.0));
    return conj(cadd(z_a(-f), cx(RSW, 0.0)));
  endfunction

  // Back impedance Z_back,k = Z'_a / Gamma_N,k (2.22), as an admittance
  function automatic complex_t y_back(input int k, input real f_if);
    return cscale(cinv(z_a_switch(k, f_if)), ON_FRACTION * sinc_on(k) ** 2 / N);
  endfunction

  // Re-radiation admittance (2.19): every other harmonic m = k mod N that
  // converts to the same baseband mode, each through its own Z'_a and
  // weighted by Gamma_N,m. The weights are scaled to the charge balance,
  // D (1 - sinc^2(pi k D / N)) / N in all, so a flat Z_a gives (2.18).
  function automatic complex_t y_rad(input int k, input real f_if);
    complex_t total;
    real weight;
    total = cx(0.0, 0.0);
    weight = 0.0;
    for (int m = -HARMONICS; m <= HARMONICS; m++)
      if (m != k && m != 0 && ((m - k) % N) == 0) begin
        total = cadd(total, cscale(cinv(z_a_switch(m, f_if)), gamma_n(m)));
        weight += gamma_n(m);
      end
    if (weight == 0.0) return cx(0.0, 0.0);
    return cscale(total, ON_FRACTION * (1.0 - sinc_on(k) ** 2) / N / weight);
  endfunction

  // Z_i,k = Z_back,k || Z_rad,k (2.23), as an admittance
  function automatic complex_t y_i(input int k, input real f_if);
    return cadd(y_back(k, f_if), y_rad(k, f_if));
  endfunction

  // CONVERSION GAIN

  function automatic int harmonic_of(input real f_rf);
    return $rtoi(f_rf / F_LO + 0.5);
  endfunction

  // Closed-loop gain A_cl,k (2.24 to 2.26). The circulant loads the input
  // with y_sum + A Y_k rather than (1 + A) Y_k, so the feedback factor is
  // taken against Y_i + y_sum + j w CB, which gives (2.24) when y_sum = Y_k
  // and CB is left out.
  function automatic complex_t closed_loop(input logic [14:0] word, input int k, input real f_if);
    complex_t gain, yi, passive, beta, alpha;
    gain = is_odd(k) ? amp_gain(word, f_if) : cx(A_CM, 0.0);
    yi = y_i(k, f_if);
    passive = cx(y_sum(word), 2.0 * PI * f_if * CB);
    beta = cdiv(y_dft(word, k), cadd(yi, passive));
    alpha = cscale(cdiv(yi, y_dft(word, k)), -1.0);
    return cdiv(cmul(cmul(alpha, beta), gain), cadd(cx(1.0, 0.0), cmul(gain, beta)));
  endfunction

  // A_v,k (2.27) from half the source EMF, times 2 more for the differential
  // output, times the EMF that Cac and the RF node capacitance pass on. The
  // source drives the amplifier input through Z_back with EMF / sinc, loaded
  // by Z_rad, which is 2 sinc of (2.27) when Z_a is flat.
  function automatic complex_t conversion(input logic [14:0] word, input real f_rf);
    int k;
    real f_if;
    complex_t divider;
    k = harmonic_of(f_rf);
    f_if = f_rf - k * F_LO;
    if (!is_odd(k)) return cx(0.0, 0.0);
    divider = cscale(cdiv(y_back(k, f_if), y_i(k, f_if)), 4.0 / sinc_on(k));
    return cmul(cmul(closed_loop(word, k, f_if), divider), emf_ratio(f_rf));
  endfunction

  function automatic real gain_db(input real f_rf);
    real magnitude;
    magnitude = cabs(conversion(code, f_rf));
    if (magnitude <= 0.0) return -300.0;
    return db20(magnitude);
  endfunction

  // INPUT IMPEDANCE
  // Z_in (2.20) summed over harmonics of both signs, then the RF node
  // capacitance and Cac. With the shorter window the switch is in series
  // for a fraction D of the time, so Rsw becomes Rsw / D and each harmonic
  // is coupled by sinc^2(pi k D / N) / N.

  function automatic complex_t z_mixer(input logic [14:0] word, input real f_rf);
    complex_t total, y_total;
    real f_if;
    total = cx(RSW / ON_FRACTION, 0.0);
    for (int k = -HARMONICS; k <= HARMONICS; k++) begin
      if (k % N == 0) continue;
      f_if = f_rf - k * F_LO;
      y_total = cadd(y_b_if(word, k, f_if), y_rad(k, f_if));
      total = cadd(total, cscale(cinv(y_total), sinc_on(k) ** 2 / N));
    end
    return total;
  endfunction

  function automatic complex_t z_in(input real f_rf);
    return cadd(parallel(z_mixer(code, f_rf), z_crf(f_rf)), z_cac(f_rf));
  endfunction

  function automatic real z_in_re(input real f_rf);
    return re(z_in(f_rf));
  endfunction

  function automatic real z_in_im(input real f_rf);
    return im(z_in(f_rf));
  endfunction

  function automatic real s11_db(input real f_rf);
    complex_t z;
    z = z_in(f_rf);
    return db20(cabs(cdiv(csub(z, cx(RS, 0.0)), cadd(z, cx(RS, 0.0)))));
  endfunction

  // Termination admittance Y_B,k at 5 MHz, for checks against csb_code.tcl
  function automatic real y_b_re(input int k);
    return re(y_b(code, k, F_AMP));
  endfunction

  function automatic real y_b_im(input int k);
    return im(y_b(code, k, F_AMP));
  endfunction

  // NOISE FIGURE, AN ESTIMATE
  // Noise at one differential output pair, mode by mode. Every odd mode q
  // reaches the pair, and each collects the source and switch noise of every
  // harmonic m = q mod N (the 1 + Rsw/Ra and Gamma_N,i/Gamma_N,k terms of
  // (2.28) and (2.31)). The network adds its own .noise current at every bi
  // node, independent from phase to phase, and the amplifier adds VN in
  // series with its inputs, which the node admittance other than the active
  // term turns into a current (2.29, 2.30). The reference is the source
  // noise at the tone itself.

  function automatic real kt4();
    return 4.0 * BOLTZMANN * (TEMP_C + 273.15);
  endfunction

  // Mode current per volt of EMF at the RF node through harmonic m
  function automatic real source_current(input int m, input real f_if);
    return (turns(m) / N) ** 2 / cabs2(z_a_switch(m, f_if));
  endfunction

  function automatic real emf_ratio2(input int m, input real f_if);
    real f;
    f = m * F_LO + f_if;
    return cabs2(emf_ratio(f < 0.0 ? -f : f));
  endfunction

  // Noise parts, for the breakdown of the estimate
  localparam int NOISE_ALL = 0;
  localparam int NOISE_SOURCE = 1;      // source at harmonic m, every m when m = 0
  localparam int NOISE_SWITCH = 2;
  localparam int NOISE_NETWORK = 3;
  localparam int NOISE_AMPLIFIER = 4;

  // Output noise of mode q over |2A|^2, V^2/Hz at the bi node, of one part
  function automatic real mode_noise_part(input logic [14:0] word, input int q, input real f_if, input int part, input int harmonic);
    complex_t y_total, y_amp, gain;
    real total, in_net2;
    gain = amp_gain(word, f_if);
    y_total = cadd(y_i(q, f_if), y_b_if(word, q, f_if));
    total = 0.0;
    for (int m = -HARMONICS; m <= HARMONICS; m++) begin
      if (m == 0 || ((m - q) % N) != 0) continue;
      if (part == NOISE_ALL || (part == NOISE_SOURCE && (harmonic == 0 || m == harmonic)))
        total += kt4() * RS * emf_ratio2(m, f_if) * source_current(m, f_if);
      if (part == NOISE_ALL || part == NOISE_SWITCH)
        total += kt4() * RSW * source_current(m, f_if);
    end
    if (part == NOISE_ALL || part == NOISE_NETWORK) begin
      in_net2 = interpolate(IN_NET_H3_1 ** 2, IN_NET_H3_5 ** 2, load_position(word));
      total += in_net2 / N;
    end
    if (part == NOISE_ALL || part == NOISE_AMPLIFIER) begin
      y_amp = cadd(y_i(q, f_if), cx(y_sum(word), 2.0 * PI * f_if * CB));
      total += VN ** 2 / (2.0 * N) * cabs2(y_amp);
    end
    return cabs2(gain) * total / cabs2(y_total);
  endfunction

  function automatic real mode_noise(input logic [14:0] word, input int q, input real f_if, input bit source_only, input int k_signal);
    return source_only ? mode_noise_part(word, q, f_if, NOISE_SOURCE, k_signal)
                       : mode_noise_part(word, q, f_if, NOISE_ALL, 0);
  endfunction

  function automatic real noise_factor(input logic [14:0] word, input real f_rf, input bit polyphase);
    int k;
    real f_if, noise, reference;
    k = harmonic_of(f_rf);
    f_if = f_rf - k * F_LO;
    reference = mode_noise(word, k, f_if, 1'b1, k);
    noise = 0.0;
    for (int q = 1; q < N; q += 2)
      if (!polyphase || ((q - k) % N) == 0)
        noise += mode_noise(word, q, f_if, 1'b0, k);
    return noise / reference;
  endfunction

  // Noise-figure estimate at one output pair, every odd mode included
  function automatic real nf_db(input real f_rf);
    if (!is_odd(harmonic_of(f_rf))) return 300.0;
    return 10.0 * $log10(noise_factor(code, f_rf, 1'b0));
  endfunction

  // Noise-figure estimate with the four outputs combined into the tone's
  // own mode
  function automatic real nf_polyphase_db(input real f_rf);
    if (!is_odd(harmonic_of(f_rf))) return 300.0;
    return 10.0 * $log10(noise_factor(code, f_rf, 1'b1));
  endfunction

  // Share of one part in the noise at one output pair, as nf_db counts it.
  // The source at harmonic m is its noise converted at m F_LO + f_if, so m
  // = -1 is the image.
  function automatic real noise_share(input real f_rf, input int part, input int harmonic);
    int k;
    real f_if, share, total;
    k = harmonic_of(f_rf);
    if (!is_odd(k)) return 0.0;
    f_if = f_rf - k * F_LO;
    share = 0.0;
    total = 0.0;
    for (int q = 1; q < N; q += 2) begin
      share += mode_noise_part(code, q, f_if, part, harmonic);
      total += mode_noise_part(code, q, f_if, NOISE_ALL, 0);
    end
    return share / total;
  endfunction

  // BLOCKERS
  // The amplifier output is the only nonlinearity, a limiter of Rapp's form
  // y = u / (1 + |u / L|^(2p))^(1 / 2p) on the differential output u. The
  // swing L and the knee p both come from the DC transfer of bb_amp under
  // the code's load. A blocker of output amplitude U lowers the amplifier
  // gain it sees to the limiter's describing function, and the wanted tone
  // sees the mean slope of the limiter over the blocker's cycle. Both gains
  // go back into the linear model in place of A.

  localparam int STEPS = 256;

  function automatic real swing(input logic [14:0] word);
    return interpolate(SWING_H3_1, SWING_H3_5, load_position(word));
  endfunction

  function automatic real knee(input logic [14:0] word);
    return interpolate(KNEE_H3_1, KNEE_H3_5, load_position(word));
  endfunction

  function automatic real limiter(input real u, input real limit, input real sharpness);
    return u / (1.0 + (((u < 0.0) ? -u : u) / limit) ** (2.0 * sharpness)) ** (0.5 / sharpness);
  endfunction

  function automatic real limiter_slope(input real u, input real limit, input real sharpness);
    return (1.0 + (((u < 0.0) ? -u : u) / limit) ** (2.0 * sharpness)) ** (-1.0 - 0.5 / sharpness);
  endfunction

  // Fundamental of the limiter output over the input amplitude u
  function automatic real describing(input real u, input real limit, input real sharpness);
    real total, theta;
    if (u <= 0.0) return 1.0;
    total = 0.0;
    for (int i = 0; i < STEPS; i++) begin
      theta = 2.0 * PI * (i + 0.5) / STEPS;
      total += limiter(u * $cos(theta), limit, sharpness) * $cos(theta);
    end
    return 2.0 * total / STEPS / u;
  endfunction

  function automatic real mean_slope(input real u, input real limit, input real sharpness);
    real total;
    total = 0.0;
    for (int i = 0; i < STEPS; i++)
      total += limiter_slope(u * $cos(2.0 * PI * (i + 0.5) / STEPS), limit, sharpness);
    return total / STEPS;
  endfunction

  // Gain loss of a small wanted tone at f_wanted, in dB, against a blocker
  // of blocker_dbm available from the source at f_blocker. The gain scale s
  // of the amplifier is found by bisection so that it equals the describing
  // function at the limiter input amplitude that the blocker then makes.
  function automatic real compression_db(input real f_wanted, input real f_blocker, input real blocker_dbm);
    real emf, limit, sharpness, low, high, scale, u, linear_db, compressed;
    emf = 2.0 * $sqrt(2.0 * RS * 1e-3 * 10.0 ** (blocker_dbm / 10.0));
    limit = swing(code);
    sharpness = knee(code);
    gain_scale = 1.0;
    linear_db = gain_db(f_wanted);
    low = 0.0;
    high = 1.0;
    for (int i = 0; i < 40; i++) begin
      scale = 0.5 * (low + high);
      gain_scale = scale;
      u = cabs(conversion(code, f_blocker)) * emf / 2.0 / scale;
      if (scale > describing(u, limit, sharpness)) high = scale;
      else low = scale;
    end
    gain_scale = mean_slope(u, limit, sharpness);
    compressed = gain_db(f_wanted);
    gain_scale = 1.0;
    return linear_db - compressed;
  endfunction

endmodule
