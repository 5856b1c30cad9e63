# Constraints of inv_chain_8 (make path): no load on any output, so every node carries its next A pin alone
