HALVES = (["a_p", "b_p"],
          ["a_n", "b_n"])
