# Design failures

Each note here records one failure met during design, its cause and its fix. Unless a note names a signoff bench, its figures come from the design-time bench of the block under work, in which the other blocks stood in as ideal sources or first copies. Those benches are not kept, so the figures show the size of each effect and are not results of the product.
