The CR-RC shaper in the paper's terms
-------------------------------------

The paper's Section VIII integrates the input noise current of a transistor with a capacitive source over a flat band up to f_2. The CSA's testbenches weigh the same noise with a CR-RC shaper of τ = 25 ns instead. This section derives the CR-RC ENC, finds the f_2 that makes the paper's integrals give it, and gives the factor that turns the paper's integrated noise current into electrons.

Signal
~~~~~~

The CSA integrates its input current on the feedback capacitance C_f, so A moves by −I/(jωC_f). The shaper is

.. math::

   H(s) = \frac{s\tau}{(1 + s\tau)^2}

A charge Q at IN steps A by −Q/C_f. The shaper's response to that step is the inverse transform of H(s)/s = τ/(1 + sτ)², which is (t/τ)·e^(−t/τ). It peaks at 1/e at t = τ, so the peak at the shaper output is Q/(e·C_f).

Noise
~~~~~

Refer every noise source to one current at IN, with the one-sided density S(ω) = S_i + S_v·C_t²·ω². S_i is the parallel noise, S_v the series noise voltage and C_t the whole capacitance at IN. The mean square at the shaper output is

.. math::

   \overline{v^2} = \frac{1}{C_f^2} \int_0^\infty S(\omega) \frac{|H(j\omega)|^2}{\omega^2} \, df

With x = ωτ, and since both ∫dx/(1 + x²)² and ∫x²dx/(1 + x²)² from 0 to ∞ equal π/4, the two weights are

.. math::

   \int_0^\infty \frac{|H(j\omega)|^2}{\omega^2} df = \frac{\tau}{8}, \qquad
   \int_0^\infty |H(j\omega)|^2 df = \frac{1}{8\tau}

for the parallel and the series noise. The output noise is then (S_i·τ/8 + S_v·C_t²/(8τ))/C_f². ENC is the charge whose peak equals the rms noise, e·C_f times the rms voltage, which gives the architecture's formula in electrons:

.. math::

   \mathrm{ENC}^2 = \frac{e^2}{8} \left( S_i \tau + \frac{S_v C_t^2}{\tau} \right) \frac{1}{q^2}

``tests/sizing/test_capacitive.py`` integrates both weights and finds the peak of the charge response numerically, and checks each against these closed forms to 1 %.

The paper's band
~~~~~~~~~~~~~~~~

Over a flat band up to f_2 = ω_2/2π, eq. 22 weighs the white part of S by f_2 and its ω² part by ω_2²·f_2/3. If ENC² = K·i_tot² is to hold for every S_i and S_v, both weights must match:

.. math::

   K f_2 = \frac{e^2 \tau}{8}, \qquad K f_2 \frac{\omega_2^2}{3} = \frac{e^2}{8 \tau}

so that

.. math::

   \omega_2 = \frac{\sqrt{3}}{\tau}, \qquad f_2 = \frac{\sqrt{3}}{2 \pi \tau}, \qquad K = \frac{e^2 \tau}{8 f_2} = \frac{\pi e^2 \tau^2}{4 \sqrt{3}}

At τ = 25 ns this gives ω_2 = 6.93·10⁷ rad/s and f_2 = 11.03 MHz. You then use eq. 23, Appendix A and eq. 24 as the paper writes them, with ω_2 and f_2 from here, and take ENC = √(K·i_tot²)/q in electrons. ``sizing/capacitive.py`` does this.

What the mapping leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Eq. 22 also holds ω⁴ terms, the collector shot noise reaching the input through r_b at high frequency, which eq. 23 drops. Under a CR-RC shaper their weight grows without bound, and only the bandwidth of the stage's own loop ends it. The paper has no 1/f noise either. The testbench keeps both, with the kit's base current flicker noise integrated from 1 kHz, so they show up as a difference between the prediction and the simulated ENC.
