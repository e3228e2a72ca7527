* ul12_muxfa_1 widths for the sizing benches
*
* w_ is the width of one finger in um and m_ the count of fingers. Every device
* is 0.15 um long, and the keepers' lengths are parameters too (l_) so that the
* study can try longer ones.
* Fingers are separate devices, as the layout draws them, because three 1.2 um
* nfets are weaker than one 3.6 um nfet in the combined models.

* input inverters
.param w_xn0=1.10 m_xn0=1 w_xp0=0.42 m_xp0=1
.param w_xn1=1.10 m_xn1=1 w_xp1=0.42 m_xp1=1

* xor multiplexer
.param w_xn2=0.84 m_xn2=1 w_xn3=0.84 m_xn3=1 w_xp2=0.42 m_xp2=1 l_xp2=0.15
.param w_xn4=1.20 m_xn4=1 w_xp3=0.42 m_xp3=1

* carry multiplexer
.param w_xn5=1.20 m_xn5=3 w_xn6=1.20 m_xn6=4 w_xp4=0.42 m_xp4=1 l_xp4=0.15
.param w_xn7=1.20 m_xn7=3 w_xp5=0.42 m_xp5=1

* sum multiplexer
.param w_xn8=0.84 m_xn8=1 w_xn9=0.84 m_xn9=1 w_xp6=0.42 m_xp6=1 l_xp6=0.15
.param w_xn10=1.20 m_xn10=1 w_xp7=0.42 m_xp7=1
