# Output resistance of the first pqc_ota cut

The first cut used NMOS cascodes of W = 8 um and L = 1 um in the load mirrors. The output resistance at tt came out at 153 MOhm, so A0 was 62.6 dB against the 60 dB target and the hot corners would have had no margin. The operating point showed the short NMOS cascode with an intrinsic gain of only about 33, while the PMOS output cascode had about 270, so the NMOS side set the output resistance. The NMOS cascodes (and the matching bias copies MN1 and MN3) were changed to W = 16 um and L = 4 um, still in weak inversion for a low drop. The output resistance is now 230 to 300 MOhm, and A0 is 63.8 dB at ss and 67.7 dB at tt.
