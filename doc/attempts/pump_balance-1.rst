Gain balance of the two paths, attempt 1
========================================

Circuits and model
  As in ``phase_margin-1.rst``: the sampler of this round with a tail of a sixth of iss, and the
  PFD pump scaled by N/16.

Run
  ``signoff sim signoff/hyarin.toml model --corner CORNER`` at tt, ss_hot and ff_cold (model).

Figures
  Sampling over PFD path loop gain per unit of steered current: 0.98 to 1.255 at tt, 0.684 to
  0.874 at ss_hot and 1.28 to 1.64 at ff_cold, over the bands and N that band search can choose.
  The sign-off run of this commit, with the core's present handover, gives 0.98 to 1.254, 0.681 to
  0.868 and 1.279 to 1.636.

Why it missed
  The sampler gives 1.17, 0.83 and 1.53 units of charge per unit of iss at tt, ss_hot and ff_cold
  against a PFD pump that is flat within 3 %, because its gm per unit current (k) still moves with
  the corner (0.29, 0.16 and 0.46 per volt at 15 uA) and falls as iss rises. The pump's N/16
  scaling adds about 12 % across N. The sampler's gm must track its current and the corner more
  closely.
