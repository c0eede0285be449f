# The kit this library is built, characterised and timed on: IHP SG13G2 as installed in
# $PDK_ROOT/ihp-sg13g2. wl::kit (flow/lib/wl.tcl) recognises it by content, not by file names:
# the release heading of its version record and the sha256 of each file below. Anything else
# stops every build and test with `nokit`.
#
# release: the machine notes call this install ihp-sg13g2 0.3.0. The kit itself carries no
# VERSION file and no git information; its only release record is CHANGELOG.md, whose first
# release heading is the one below (versions.txt lists tool versions, not the kit's).
# sha256: the files the flow reads from the kit: ngspice set-up, corner library, MOS models and
# the compiled PSP model the benches load; the stdcell GDS and SPICE (the comparison's kit
# register, abutment arrays, the XOR against every kit cell); Magic's technology (extraction
# recipe, DRC); netgen's set-up; KLayout's DRC and LVS runners; the OpenRCX rules of each corner.
# A new kit release changes these sums on purpose: re-characterise, re-run the tests, then
# write the new sums here (`sha256sum <file>` in the kit folder).
set kit [dict create \
  release 0.3.0 \
  version_record {CHANGELOG.md {## [Unreleased] - 2024-10-14}} \
  sha256 {
    CHANGELOG.md                                    6c3527f4c2b1ea70d0acf4ecb9837ec7994c9ec5aa0ea3bf80e3c8bd40e21f73
    versions.txt                                    2115841927184ecea4443eb660e4693beb6e91e47c6bac3c588c028925778eec
    libs.tech/ngspice/.spiceinit                    56ec1880a943fa481c3c321d62857b6240387e39d5aa8ded403835c34edb515d
    libs.tech/ngspice/models/cornerMOSlv.lib        03d505847c880d233b341be115a1e5460edf4d8e9b3e8a7df791a52fa4455d67
    libs.tech/ngspice/models/sg13g2_moslv_mod.lib   124c48af28aee8f4788170b50dbb4d798e7d830c6bb37516f749e16f676fa9db
    libs.tech/ngspice/models/sg13g2_moslv_parm.lib  cbf10b8453a18bb70b8ad0d6e40faa0937338e699b5460947a94900db6c92a6e
    libs.tech/ngspice/osdi/psp103.osdi              add1dc35586fa22dd39a8d26ac854abc19e88a29bc35fee9f57fe55cdffcae5c
    libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice e9d9d5f58f118326588323dbb7a0c669ddfc19af700d838d0772e0e31f0841ac
    libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds  6ee92931ad70eeb8f79ca89fe0d4f38892d9e7e14d1a1b21bfb7118e55bf232f
    libs.tech/magic/ihp-sg13g2.magicrc              e6bed4232a25ade95505db29201d7b053ab98e7e2cab5801dd8f60652d5de819
    libs.tech/magic/ihp-sg13g2.tech                 13c82e848a6c78dee1e5bb818c9b19d94a817ae41d864cce1f3bc84b84ce41a7
    libs.tech/magic/ihp-sg13g2-drc.tech             7ccf0a9cfa06cd68ff4d0bc00846f2526ead9d37c31028f4af0dcb259f0d4d97
    libs.tech/magic/ihp-sg13g2-extract.tech         9f6ffa0c4dfa44b2422d7829b429f524a965709e89c0c3eede0ac52919fd3bda
    libs.tech/magic/ihp-sg13g2-cifin.tech           03146403869d0efa6ef04507ab7778df70844344714903f915559e79c21eab29
    libs.tech/magic/ihp-sg13g2-cifout.tech          c90b00df56edd1fe7acd1aa59473229fa268098bc86a95e5a25d3b82c663cc64
    libs.tech/netgen/ihp-sg13g2_setup.tcl           9981101e0bbe9d8f6af656f03475d0d00fb7507559645e85e4d9d5f704b3878e
    libs.tech/klayout/tech/drc/run_drc.py           408e77b788a9baa2ad80f74f86efb4a5e0699fca586b329e4d9b40b00113cc17
    libs.tech/klayout/tech/lvs/run_lvs.py           1962fea8dcd8a96b7b353760f153cd734b7491e20b0d3acf6a45f5711915499b
    libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules 479a65fb529a08756b6c91f122b9116f6ccacb6475413677ec654e2ba1a49c6c
    libs.tech/librelane/openrcx/ihp-sg13g2.max.magic.rules a0fe0c768b5c4217e12b8d253764a238f43a2cc822b98121ee400ffd9fedc3f9
    libs.tech/librelane/openrcx/ihp-sg13g2.min.magic.rules c4abe1065114e113803639782e01337e6cf50ba560bf1ca63f181fc389176875
  } \
]
