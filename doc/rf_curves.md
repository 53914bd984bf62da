# RF Curves of the LNA Macro

The run of `make datasheet-plots` on Fri Dec 25 06:01:13 UTC 2026 did not finish, so this page gives no figure and no plot from it.
