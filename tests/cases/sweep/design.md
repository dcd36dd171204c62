# a design record with a generated figures block (tests/suite_sweep.sh)

Text before the block.

<!-- figures: begin -->
<!-- figures: end -->

Text after the block.
