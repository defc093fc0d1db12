# Tiny

The results of the tiny run.

<!-- results table: begin -->
<!-- results table: end -->

The text after the table.
