[[corner]]
name = "tt"
lib = { typical = "lib/imvt_f__tt.lib" }
